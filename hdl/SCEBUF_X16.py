import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# Give each width as the device total with the µ prefix, because the stick step
# folds it into fingers and a bare number is netlisted as metres.
LENGTH = 0.13 * µ

# The shaper of the PMOS chain has a weak long pull-down, so the PMOS gate falls
# late and the output PMOS turns on only after the NMOS is off.
PMOS_SHAPER_PULL_UP = 1.0 * µ
PMOS_SHAPER_PULL_DOWN = 0.3 * µ
PMOS_SHAPER_PULL_DOWN_LENGTH = 0.5 * µ
PMOS_INVERTER_PMOS_WIDTH = 1.12 * µ
PMOS_INVERTER_NMOS_WIDTH = 0.74 * µ
PMOS_DRIVER_PMOS_WIDTH = 3.36 * µ
PMOS_DRIVER_NMOS_WIDTH = 2.22 * µ

# The shaper of the NMOS chain has a weak long pull-up, so the NMOS gate rises
# late and the output NMOS turns on only after the PMOS is off.
NMOS_SHAPER_PULL_UP = 0.5 * µ
NMOS_SHAPER_PULL_UP_LENGTH = 0.3 * µ
NMOS_SHAPER_PULL_DOWN = 0.7 * µ
NMOS_INVERTER_PMOS_WIDTH = 0.9 * µ
NMOS_INVERTER_NMOS_WIDTH = 0.6 * µ
NMOS_DRIVER_PMOS_WIDTH = 2.24 * µ
NMOS_DRIVER_NMOS_WIDTH = 1.48 * µ

OUTPUT_PMOS_WIDTH = 17.92 * µ
OUTPUT_NMOS_WIDTH = 11.84 * µ


def pmos(width, length=LENGTH):
    return LV_PMOS(IhpMosParams(w=width, l=length))


def nmos(width, length=LENGTH):
    return LV_NMOS(IhpMosParams(w=width, l=length))


@h.module
class SCEBUF_X16:
    # ports in CDL pin order
    X = h.Output()
    A = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()

    pmos_shaped = h.Signal()
    pmos_inverted = h.Signal()
    pmos_gate = h.Signal()
    nmos_shaped = h.Signal()
    nmos_inverted = h.Signal()
    nmos_gate = h.Signal()

    # chain of the output PMOS gate, rising fast and falling slow
    MP0 = pmos(PMOS_SHAPER_PULL_UP)(d=pmos_shaped, g=A, s=VDD, b=VDD)
    MN0 = nmos(PMOS_SHAPER_PULL_DOWN, PMOS_SHAPER_PULL_DOWN_LENGTH)(d=pmos_shaped, g=A, s=VSS, b=VSS)
    MP1 = pmos(PMOS_INVERTER_PMOS_WIDTH)(d=pmos_inverted, g=pmos_shaped, s=VDD, b=VDD)
    MN1 = nmos(PMOS_INVERTER_NMOS_WIDTH)(d=pmos_inverted, g=pmos_shaped, s=VSS, b=VSS)
    MP2 = pmos(PMOS_DRIVER_PMOS_WIDTH)(d=pmos_gate, g=pmos_inverted, s=VDD, b=VDD)
    MN2 = nmos(PMOS_DRIVER_NMOS_WIDTH)(d=pmos_gate, g=pmos_inverted, s=VSS, b=VSS)

    # chain of the output NMOS gate, rising slow and falling fast
    MP3 = pmos(NMOS_SHAPER_PULL_UP, NMOS_SHAPER_PULL_UP_LENGTH)(d=nmos_shaped, g=A, s=VDD, b=VDD)
    MN3 = nmos(NMOS_SHAPER_PULL_DOWN)(d=nmos_shaped, g=A, s=VSS, b=VSS)
    MP4 = pmos(NMOS_INVERTER_PMOS_WIDTH)(d=nmos_inverted, g=nmos_shaped, s=VDD, b=VDD)
    MN4 = nmos(NMOS_INVERTER_NMOS_WIDTH)(d=nmos_inverted, g=nmos_shaped, s=VSS, b=VSS)
    MP5 = pmos(NMOS_DRIVER_PMOS_WIDTH)(d=nmos_gate, g=nmos_inverted, s=VDD, b=VDD)
    MN5 = nmos(NMOS_DRIVER_NMOS_WIDTH)(d=nmos_gate, g=nmos_inverted, s=VSS, b=VSS)

    # output stage
    MP6 = pmos(OUTPUT_PMOS_WIDTH)(d=X, g=pmos_gate, s=VDD, b=VDD)
    MN6 = nmos(OUTPUT_NMOS_WIDTH)(d=X, g=nmos_gate, s=VSS, b=VSS)
