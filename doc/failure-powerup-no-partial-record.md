# Power-up records lost when stopped

## Failure
The first pair of power-up records of the revised amplitude control was stopped after 153 min of CPU each and left nothing. The second ran 239 min at tt before it wrote its record, and nothing could be seen of it meanwhile. ngspice keeps the whole run in memory and the bench wrote its record with `wrdata` only after `tran` returned, so a stopped run left nothing, not even the point it had reached.

## Cause
The record is one `tran` of up to 1 ms at the sign-off accuracy, some 51 s of CPU per simulated microsecond at tt. Whether the tail had not yet held in its band or the run was only slower could not be told from outside. At tt it was the former: the macro regulates 0.9% above the searched tail, so the tail entered the 1% band only at 231 us.

## Fix
benches/powerup.sp sets a breakpoint every 10 us of simulated time beside the `stop when` of the settled tail. At each halt it writes the record so far to powerup.part.txt, clears both breakpoints, sets them again and resumes. A 25 us trial at tt wrote the file at 10 and 20 us and took 13,100 accepted and 6,000 rejected steps per simulated microsecond, against 12,800 and 5,900 on 20 us without the breakpoints.
