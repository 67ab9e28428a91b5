* solver options of the whole-circuit decks, chosen by make tolerance against a run at reltol 1e-4
* A looser reltol let the power gates glitch through their thresholds and moved the stage loss.
* Without bypass the loss deck at tt stopped at 173.75 us on a timestep too small.
.option klu bypass=1
