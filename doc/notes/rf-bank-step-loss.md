# Bank step does not scale with the MIM

Each code adds a unit cell and removes an off slice, and loses a little to
its switch's resistance, so the step is the unit less about 1.7 fF at tt
(14.58 fF unit, 12.87 fF step on the rf bench's tank). That loss is junction,
overlap and resistance, and does not follow the MIM corner: at ss_hot it is
1.82 fF of a 12.08 fF unit, where a step that scaled with the MIM would lose
1.42 fF. The calibration arithmetic models the step as its typical value
times (1 + m), so at the cap-low corners, where the trimmed code is 25 or 26,
it counts 0.4 fF a code too much: -6.7 fF at ss_hot (-0.63 LSB) and -5.5 fF
at ff_cold (-0.52 LSB) against a model with every constant exact.

Taken as the unit times (1 + m) less a fixed loss, the same tank leaves 1.6 fF
or less at code 16 and 2.1 fF or less at each corner's trimmed code, inside
the 3 fF budget for the capacitance that neither reference sees.

Fix: not in the bank. The loss cannot be made to follow the MIM, and it is
already near its least (a smaller switch trades junction for resistance at
the same total). The search's weight on the code needs a fixed part: the
step as Nmim/Nmim0 times the unit less a constant of about 12% of the unit,
from the typical block runs.
