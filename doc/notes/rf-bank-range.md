# Bank range below code 16 short of 12%

With the gain peak on 4.0 GHz at code 16 and a 0.77% step, code 31 reaches
3.59 GHz (-10.2%) at typical, while code 0 reaches 4.69 GHz (+17.2%). The
range is lopsided because 16 units come off below code 16 and only 15 go on
above it, and because the frequency falls as the square root of the added
capacitance. A symmetric 12% would need a step near 0.9%, which the step limit
of 1.0% at the cap-high corners does not allow.

Not fixed. What the calibration needs is covered at every corner: at the
cap-low corners code 31 gives 3.90 GHz (ss_hot) and 3.85 GHz (ff_cold), below
4.0 GHz, and at the cap-high corners code 0 gives 4.39 GHz (ss_cold) and
4.31 GHz (ff_hot), above it. A centre at code 17 or 18 would even the margins.
