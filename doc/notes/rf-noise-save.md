# Noise run empty under a save list

With a `save` list in its control section (node voltages, two branch
currents and `inoise_spectrum`), the rf deck ran its AC sweeps, but `.noise`
stopped with "no data saved for Noise analysis" under signoff's start-up file
(ngbehavior=hsa). The same deck run by hand without that file passed, and
adding `onoise_spectrum` to the list did not help.

Fix: the rf deck has no `save` list. Its 34 AC runs and one noise run are
small, and each run takes about 35 s either way.
