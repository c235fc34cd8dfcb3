* ==============================================================================
* coils.spice: lumped coil, Q of 10 at 4 GHz
* ==============================================================================
* Lg, Ls and Ld sit off the drawn core. The series loss is a fixed resistance,
* so Q is 10 at 4 GHz and scales with frequency.
.subckt coils A B l=2n
Lcoil  A    mid  {l}
Rloss  mid  B    {2.513274e9*l}      $ 2 pi 4 GHz l / 10
.ends coils
