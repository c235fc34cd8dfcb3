# Bank step short of 0.77%

With 100 kohm pull-ups and switches sized for a branch Q of 10, the gain-peak
step at code 16 was 0.69% of 4.0 GHz. At the cap-low corners the step falls
with the MIM to about 0.57%, under the 0.6% limit. The LSB branch lost a fifth
of its unit to the 3.7 fF on its switch drain, in series with the 14.4 fF
unit: 1.1 fF of switch off-capacitance and 2 fF of the pull-up's
poly-to-substrate capacitance.

Fix: the pull-ups are 30 kohm (31 um long instead of 107 um), and the switches
are 1.8 um per unit (branch Q 7.7 at 4 GHz). The step is 0.765% at typical.
An on branch now draws 60 uA through its pull-up, 60 uA at code 16 and
300 uA at code 31.
