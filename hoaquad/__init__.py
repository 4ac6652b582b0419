# ----------------------------------------------------------------------
# __init__.py  Measurement code of the hoaquad modulator
# ----------------------------------------------------------------------

from hoaquad.ngspice import clock_instants, decisions, read_wrdata, sample
from hoaquad.spectrum import (
    bits_to_levels,
    complex_record,
    difference,
    image_db,
    natural_mode_ratio,
    rejection_db,
    sequences,
    sndr_db,
    tone_amplitude,
    tone_dbfs,
)

# Record of the test tone, shared by the benches
FS          = 13e6
RECORD      = 512
SIGNAL_BIN  = 194
CENTRE_BIN  = 192
BAND_HZ     = 200e3
