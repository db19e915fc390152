import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# Give each width as the device total with the µ prefix, because the stick step
# folds it into fingers and a bare number is netlisted as metres.
LENGTH = 0.13 * µ
PMOS_WIDTH = 6.72 * µ
NMOS_WIDTH = 4.44 * µ


@h.module
class CKINV_X6:
    # ports in CDL pin order
    Y = h.Output()
    A = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()

    MP0 = LV_PMOS(IhpMosParams(w=PMOS_WIDTH, l=LENGTH))(d=Y, g=A, s=VDD, b=VDD)
    MN0 = LV_NMOS(IhpMosParams(w=NMOS_WIDTH, l=LENGTH))(d=Y, g=A, s=VSS, b=VSS)
