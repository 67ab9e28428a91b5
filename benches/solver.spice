* solver options of the whole-circuit decks, chosen by make tolerance against a run at reltol 1e-4
.option klu bypass=1 reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
