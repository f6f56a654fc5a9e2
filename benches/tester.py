# ----------------------------------------------------------------------------
# tester.py    Production tester ramp on a terminal pin
# ----------------------------------------------------------------------------
# The tester drives a terminal through its output resistance. The terminal
# first rises past its rail at the rated source's 20 mV/us once ready is up,
# so the switch closes as it does in the bridge, and the block runs then
# force a current that falls through zero.
RESISTOR   = 10e3
RISE_FROM  = -0.1
RISE_START = 30e-6
RISE_RATE  = 20e3
RAMP_FROM  = 0.2
RAMP_TO    = -0.6
RAMP_LEAD  = 80e-6
