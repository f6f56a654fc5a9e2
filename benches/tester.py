# ----------------------------------------------------------------------------
# tester.py    Production tester ramp on a terminal pin
# ----------------------------------------------------------------------------
# The tester drives a terminal through its output resistance. The terminal
# first rises past its rail at the rated source's 20 mV/us once ready is up,
# so the switch closes as it does in the bridge. The forced current then
# falls from 20 uA through zero to -60 uA at 0.4 uA/us, so that a switch at
# code 0 still opens at the slow corner's on-resistance.
RESISTOR   = 10e3
RISE_FROM  = -0.1
RISE_START = 30e-6
RISE_RATE  = 20e3
RAMP_FROM  = 0.2
RAMP_TO    = -0.6
RAMP_LEAD  = 80e-6
RAMP_TIME  = 200e-6
RAMP_TAIL  = 40e-6
RUN_TIME   = RAMP_LEAD + RAMP_TIME + RAMP_TAIL


def ramp_points(rail, sign):
    """(time, volts, ...) of the tester source for a terminal that conducts
    towards rail: sign +1 above it (forward switch), -1 below it (clamp)."""
    risen = RISE_START + (RAMP_FROM - RISE_FROM) / RISE_RATE
    return (0.0, rail + sign * RISE_FROM,
            RISE_START, rail + sign * RISE_FROM,
            risen, rail + sign * RAMP_FROM,
            RAMP_LEAD, rail + sign * RAMP_FROM,
            RAMP_LEAD + RAMP_TIME, rail + sign * RAMP_TO)
