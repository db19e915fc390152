import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# Give each width as the device total with the µ prefix, because the stick step
# folds it into fingers and a bare number is netlisted as metres.
LENGTH = 0.13 * µ
FIRST_PMOS_WIDTH = 2.24 * µ
FIRST_NMOS_WIDTH = 1.48 * µ
SECOND_PMOS_WIDTH = 8.96 * µ
SECOND_NMOS_WIDTH = 5.92 * µ


@h.module
class CKBUF_X8:
    # ports in CDL pin order
    X = h.Output()
    A = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()

    net1 = h.Signal()

    # first stage
    MP0 = LV_PMOS(IhpMosParams(w=FIRST_PMOS_WIDTH, l=LENGTH))(d=net1, g=A, s=VDD, b=VDD)
    MN0 = LV_NMOS(IhpMosParams(w=FIRST_NMOS_WIDTH, l=LENGTH))(d=net1, g=A, s=VSS, b=VSS)

    # second stage
    MP1 = LV_PMOS(IhpMosParams(w=SECOND_PMOS_WIDTH, l=LENGTH))(d=X, g=net1, s=VDD, b=VDD)
    MN1 = LV_NMOS(IhpMosParams(w=SECOND_NMOS_WIDTH, l=LENGTH))(d=X, g=net1, s=VSS, b=VSS)
