"""CKINV_X6: clock inverter, Y = !A, IHP SG13G2 1.2 V devices.

Netlisted to CDL by hdl/export.py. Widths are total widths per device; the
layout tool folds them into fingers, so the source keeps ng at its default (1).
"""

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# Sizes: the one place to tune. Always give the µ prefix: a bare 6.72 would be
# netlisted as 6.72 metres.
L = 0.13 * µ  # gate length of the 1.2 V devices
WP = 6.72 * µ  # PMOS total width
WN = 4.44 * µ  # NMOS total width


@h.module
class CKINV_X6:
    # Port order is the CDL pin order: output, input, supplies.
    Y = h.Output()
    A = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()

    MP0 = LV_PMOS(IhpMosParams(w=WP, l=L))(d=Y, g=A, s=VDD, b=VDD)
    MN0 = LV_NMOS(IhpMosParams(w=WN, l=L))(d=Y, g=A, s=VSS, b=VSS)
