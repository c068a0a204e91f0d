* MOTIONAL BRANCH, Q = {{q}}
* The series source holds Cm at the start swing in the operating point and drops
* to zero, so the branch rings from there. An .ic on the Cm node would also pull
* xp through Lm, which is a short at DC.
rm xp motional1 {{rm}}
lm motional1 motional2 {{lm}}
cm motional2 motional3 {{cm}}
vstart motional3 xn pwl(0 {{start}} {{release}} 0)
