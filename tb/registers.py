"""Register map and field names of the receiver logic."""
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "revolvingphase_pkg.sv"

CONTROL = 0x00
START_BAND = 0x01
SCAN_CONFIG = 0x02
STATUS = 0x03
BAND = 0x04
DAC = 0x05
ACQUISITION = 0x06
CLOCK_COUNT = 0x07
TRIM_FIRST = 0x08
ERRORS_LOW = 0x10
ERRORS_HIGH = 0x11
BITS_LOW = 0x12
BITS_HIGH = 0x13
WINDOW_LOW = 0x14
WINDOW_HIGH = 0x15
PERIOD_LOW = 0x16
PERIOD_HIGH = 0x17
SCAN_ERRORS = 0x18
SETUP_HOLD = 0x19
SCAN_TRIM_LOW = 0x1A
SCAN_TRIM_HIGH = 0x1B

# CONTROL bits
TRAIN = 1
RESTART = 2
SCAN = 4
CLEAR = 8
RETRIM = 16

STATES = ("RESET", "TRIM", "BAND", "DAC", "LOCK", "TRACK", "SCAN", "FAIL")
CAUSES = ("none", "trim time-out", "band time-out", "DAC time-out", "no band reaches the target",
          "lock time-out", "data on the line", "unused 7")
CAUSE_NO_BAND = 4
CAUSE_LOCK_TIMEOUT = 5
CAUSE_LINE_DATA = 6


def dac_bits(path=PACKAGE):
    """Return DAC_BITS from the package, failing if the line is missing."""
    found = re.search(r"localparam\s+int\s+DAC_BITS\s*=\s*(\d+)\s*;", Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no 'localparam int DAC_BITS = N;' line")
    return int(found.group(1))


def signed(value, bits=7):
    """Read a two's complement field."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def status_fields(word):
    """Split the status register."""
    return {
        "state": STATES[word & 7],
        "cause": (word >> 3) & 7,
        "locked": bool(word >> 6 & 1),
        "drift": bool(word >> 7 & 1),
        "trim_done": bool(word >> 8 & 1),
        "scan_busy": bool(word >> 9 & 1),
        "scan_done": bool(word >> 10 & 1),
        "scan_valid": bool(word >> 11 & 1),
        "scan_failed": bool(word >> 12 & 1),
        "dividing": bool(word >> 13 & 1),
    }
