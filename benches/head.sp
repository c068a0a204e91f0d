{{title}}
{{includes}}

.param supply={{supply}}
vdd vdd 0 {supply}
