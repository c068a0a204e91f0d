# power bench over its time-out

The first power bench ran the whole macro for 10 us with a 0.1 ns step after its search of the regulated tail. At tt it had not finished after 8 minutes in a `signoff sim`, with the duty and pushing benches of a whole run sharing the cores.

## Cause
- The 10 us macro run alone took about as long as the 5 us system run at 0.05 ns, some 2.5 to 3 minutes, on top of two minutes of search.
- 130 points a period are far more than a mean supply current and a tail averaged over 0.25 us blocks need.

## Fix
- The macro run steps at 0.2 ns, 65 points a period, and the bench's time-out is 10 minutes.
- In the whole run that the README names, the power bench took 331 s and gave 3.41 mW at tt. We have no finished run at 0.1 ns to compare this figure with.
