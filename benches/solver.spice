* solver options of the whole-circuit decks, chosen by make tolerance against tighter runs
* A looser reltol let the power gates glitch through their thresholds and moved the stage loss.
* Without bypass the loss deck at tt stopped at 173.75 us on a timestep too small.
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present. xtrtol keeps 7, which halves
* the time points. Every deck that includes this file limits its step to 2 ns, without which the
* means at trtol 7 drift, and the loss deck sets its own xtrtol ahead of it.
.option klu bypass=1 xtrtol=7
