* solver options of the whole-circuit decks, chosen by make tolerance against a run at reltol 1e-4
* A looser reltol let the power gates glitch through their thresholds and moved the stage loss.
* Device bypass agreed on every figure but once in 400 edges stepped over a whole switching edge
* of the extracted core in one 22 ns step, which reads as an overlap at the power gates.
.option klu
