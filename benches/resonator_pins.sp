* RESONATOR PINS
c0 xp xn {{c0}}
cpadp xp 0 {{c_pad}}
cpadn xn 0 {{c_pad}}
