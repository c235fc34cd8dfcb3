# Model ramps never charged: every calibration timed out

The first cut of `model/ramp_timer_model.sv` took its charging state from
continuous assignments (`wire charging_mim = stm && !rst && !amp_en`) and
read them in the same event that changed STM. The wires had not yet been
updated, so both slopes stayed at zero, neither ramp crossed VL, and the
logic bench saw the watchdog set ERR at every point of the spread grid. Its
wait on the next crossing was a `fork` of a delay and a control event,
closed with `disable`, which could also drop a wake-up that was due.

Fix: the model reads the ports themselves when it updates, takes a new
ticket at every update, and arms each crossing as a `join_none` delay that
acts only if its ticket is still the latest. An unknown RST or AMP_EN counts
as reset. The logic bench checks the model's VL-to-VH interval against
C dV / I at every point (within 0.01 counts).
