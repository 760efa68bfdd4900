# ==============================================================================
# bench.py : application network and timing of the ADC benches
# ==============================================================================

# ------------------------------------------------------------------------------
# Conversion timing
# ------------------------------------------------------------------------------

CLOCK_HZ          = 2.6e6
PERIOD            = 1.0 / CLOCK_HZ
CYCLES_PER_SAMPLE = 13
EDGE_TIME         = 0.5e-9

# ------------------------------------------------------------------------------
# Application network
# ------------------------------------------------------------------------------

INPUT_OHMS        = 1e3
INPUT_CM          = 0.5
VREF_OHMS         = 10.0
VREF_DECOUPLING   = 100e-9
VCM_OHMS          = 1e3
VCM_DECOUPLING    = 10e-9
LOGIC_OHMS        = 50.0

# Top-plate common mode, from the preamplifier's gain against VCM at the slow
# corner (design review R3).
VCM = 0.475

# ------------------------------------------------------------------------------
# Six DC levels, in the order that jumps across zero
# ------------------------------------------------------------------------------

LEVEL_CODES = (991, 31, 512, 255, 766, 511)
