"""CKBUF_X8: clock buffer, X = A, two inverter stages, IHP SG13G2 1.2 V devices.

Netlisted to CDL by hdl/export.py. Widths are total widths per device; the
layout tool folds them into fingers, so the source keeps ng at its default (1).
"""

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# Sizes: the one place to tune. Always give the µ prefix: a bare 2.24 would be
# netlisted as 2.24 metres.
L = 0.13 * µ  # gate length of the 1.2 V devices
WP1 = 2.24 * µ  # first stage PMOS total width (net1 from A)
WN1 = 1.48 * µ  # first stage NMOS total width
WP2 = 8.96 * µ  # second stage PMOS total width (X from net1)
WN2 = 5.92 * µ  # second stage NMOS total width


@h.module
class CKBUF_X8:
    # Port order is the CDL pin order: output, input, supplies.
    X = h.Output()
    A = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()

    # Inner net between the two stages.
    net1 = h.Signal()

    # First stage: net1 = !A
    MP0 = LV_PMOS(IhpMosParams(w=WP1, l=L))(d=net1, g=A, s=VDD, b=VDD)
    MN0 = LV_NMOS(IhpMosParams(w=WN1, l=L))(d=net1, g=A, s=VSS, b=VSS)
    # Second stage: X = !net1
    MP1 = LV_PMOS(IhpMosParams(w=WP2, l=L))(d=X, g=net1, s=VDD, b=VDD)
    MN1 = LV_NMOS(IhpMosParams(w=WN2, l=L))(d=X, g=net1, s=VSS, b=VSS)
