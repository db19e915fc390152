import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# Give each width as the device total with the µ prefix, because the stick step
# folds it into fingers and a bare number is netlisted as metres.
LENGTH = 0.13 * µ
MINIMUM = 0.15 * µ

# output stage
P_WIDTH = 14.40 * µ
N_WIDTH = 9.44 * µ
PP_WIDTH = 1.5 * µ
PN_WIDTH = 1.2 * µ
NP_WIDTH = 1.0 * µ
NN_WIDTH = 1.0 * µ
BRIDGE_WIDTH = 3.0 * µ

# The input buffer gives the four shapers one sharp edge, so that a slow input ramp does not let
# their thresholds' mismatch move the chains against each other.
INPUT_PMOS = 0.6 * µ
INPUT_NMOS = 0.4 * µ
BUFFER_PMOS = 1.0 * µ
BUFFER_NMOS = 0.6 * µ

# The PP and NP chains rise fast and fall slow, so their shapers have a weak long pull-up.
# The stage after each shaper squares its slow edge again and is the enable tap of its side.
# The tap then leads its gate by two sharp stages, not by two thresholds on one slow edge,
# whose mismatch gave the lead of the PP side a sigma of 23 ps in the first sizing.
PP_SHAPER_PULL_UP = 0.15 * µ
PP_SHAPER_PULL_UP_LENGTH = 0.85 * µ
PP_SHAPER_PULL_DOWN = 0.6 * µ
PP_TAP_PMOS = 0.3 * µ
PP_TAP_NMOS = 0.3 * µ

# The delay stage of the PP chain rises through a weak PMOS, so that PP turns on well after
# the PP side of the enable has closed the bridge.
PP_DELAY_PMOS = 0.15 * µ
PP_DELAY_PMOS_LENGTH = 0.2 * µ
PP_DELAY_NMOS = 0.6 * µ
PP_DRIVER_PMOS = 0.8 * µ
PP_DRIVER_NMOS = 0.15 * µ

NP_SHAPER_PULL_UP = 0.15 * µ
NP_SHAPER_PULL_UP_LENGTH = 0.85 * µ
NP_SHAPER_PULL_DOWN = 0.6 * µ
NP_TAP_PMOS = 0.3 * µ
NP_TAP_NMOS = 0.3 * µ
NP_DELAY_PMOS = 0.3 * µ
NP_DELAY_NMOS = 0.6 * µ
NP_DRIVER_PMOS = 1.0 * µ
NP_DRIVER_NMOS = 0.3 * µ

# The PN and NN chains rise slow and fall fast, so their shapers have a weak long pull-down.
PN_SHAPER_PULL_UP = 0.3 * µ
PN_SHAPER_PULL_DOWN = 0.15 * µ
PN_SHAPER_PULL_DOWN_LENGTH = 0.7 * µ
PN_DRIVER_PMOS = 0.4 * µ
PN_DRIVER_NMOS = 1.0 * µ

NN_SHAPER_PULL_UP = 0.3 * µ
NN_SHAPER_PULL_DOWN = 0.15 * µ
NN_SHAPER_PULL_DOWN_LENGTH = 1.2 * µ
NN_DRIVER_PMOS = 0.3 * µ
NN_DRIVER_NMOS = 0.4 * µ

# The enable NAND turns the bridge on through its four-high stack and off through one PMOS,
# so it is slow on and fast off. Only the PMOS of the PP and N sides must close the bridge in
# time, so the other two are small and load the bridge gate little. Each device fits one finger of
# its strip, so that the NAND takes four gate columns and no input of it crosses its own columns.
ENABLE_TAP_PMOS = 1.12 * µ
ENABLE_PMOS = 0.3 * µ
ENABLE_NMOS = 0.74 * µ


def pmos(width, length=LENGTH):
    return LV_PMOS(IhpMosParams(w=width, l=length))


def nmos(width, length=LENGTH):
    return LV_NMOS(IhpMosParams(w=width, l=length))


@h.module
class CRBUF_X16:
    # ports in CDL pin order
    X = h.Output()
    A = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()

    input_inverted = h.Signal()
    input_buffered = h.Signal()
    node_a = h.Signal()
    node_b = h.Signal()
    shape_pp = h.Signal()
    shape_pn = h.Signal()
    shape_np = h.Signal()
    shape_nn = h.Signal()
    tap_pp = h.Signal()
    tap_np = h.Signal()
    delay_pp = h.Signal()
    delay_np = h.Signal()
    gate_pp = h.Signal()
    gate_pn = h.Signal()
    gate_np = h.Signal()
    gate_nn = h.Signal()
    sense_inverted = h.Signal()
    sense = h.Signal()
    bridge_gate = h.Signal()
    stack_1 = h.Signal()
    stack_2 = h.Signal()
    stack_3 = h.Signal()

    # input buffer
    MP0 = pmos(INPUT_PMOS)(d=input_inverted, g=A, s=VDD, b=VDD)
    MN0 = nmos(INPUT_NMOS)(d=input_inverted, g=A, s=VSS, b=VSS)
    MP1 = pmos(BUFFER_PMOS)(d=input_buffered, g=input_inverted, s=VDD, b=VDD)
    MN1 = nmos(BUFFER_NMOS)(d=input_buffered, g=input_inverted, s=VSS, b=VSS)

    # chain of PP, rising fast and falling slow
    MP2 = pmos(PP_SHAPER_PULL_UP, PP_SHAPER_PULL_UP_LENGTH)(d=shape_pp, g=input_buffered, s=VDD, b=VDD)
    MN2 = nmos(PP_SHAPER_PULL_DOWN)(d=shape_pp, g=input_buffered, s=VSS, b=VSS)
    MP3 = pmos(PP_TAP_PMOS)(d=tap_pp, g=shape_pp, s=VDD, b=VDD)
    MN3 = nmos(PP_TAP_NMOS)(d=tap_pp, g=shape_pp, s=VSS, b=VSS)
    MP4 = pmos(PP_DELAY_PMOS, PP_DELAY_PMOS_LENGTH)(d=delay_pp, g=tap_pp, s=VDD, b=VDD)
    MN4 = nmos(PP_DELAY_NMOS)(d=delay_pp, g=tap_pp, s=VSS, b=VSS)
    MP5 = pmos(PP_DRIVER_PMOS)(d=gate_pp, g=delay_pp, s=VDD, b=VDD)
    MN5 = nmos(PP_DRIVER_NMOS)(d=gate_pp, g=delay_pp, s=VSS, b=VSS)

    # chain of PN, rising slow and falling fast
    MP6 = pmos(PN_SHAPER_PULL_UP)(d=shape_pn, g=input_buffered, s=VDD, b=VDD)
    MN6 = nmos(PN_SHAPER_PULL_DOWN, PN_SHAPER_PULL_DOWN_LENGTH)(d=shape_pn, g=input_buffered, s=VSS, b=VSS)
    MP7 = pmos(PN_DRIVER_PMOS)(d=gate_pn, g=shape_pn, s=VDD, b=VDD)
    MN7 = nmos(PN_DRIVER_NMOS)(d=gate_pn, g=shape_pn, s=VSS, b=VSS)

    # chain of NP, rising fast and falling slow
    MP8 = pmos(NP_SHAPER_PULL_UP, NP_SHAPER_PULL_UP_LENGTH)(d=shape_np, g=input_buffered, s=VDD, b=VDD)
    MN8 = nmos(NP_SHAPER_PULL_DOWN)(d=shape_np, g=input_buffered, s=VSS, b=VSS)
    MP9 = pmos(NP_TAP_PMOS)(d=tap_np, g=shape_np, s=VDD, b=VDD)
    MN9 = nmos(NP_TAP_NMOS)(d=tap_np, g=shape_np, s=VSS, b=VSS)
    MP10 = pmos(NP_DELAY_PMOS)(d=delay_np, g=tap_np, s=VDD, b=VDD)
    MN10 = nmos(NP_DELAY_NMOS)(d=delay_np, g=tap_np, s=VSS, b=VSS)
    MP11 = pmos(NP_DRIVER_PMOS)(d=gate_np, g=delay_np, s=VDD, b=VDD)
    MN11 = nmos(NP_DRIVER_NMOS)(d=gate_np, g=delay_np, s=VSS, b=VSS)

    # chain of NN, rising slow and falling fast
    MP12 = pmos(NN_SHAPER_PULL_UP)(d=shape_nn, g=input_buffered, s=VDD, b=VDD)
    MN12 = nmos(NN_SHAPER_PULL_DOWN, NN_SHAPER_PULL_DOWN_LENGTH)(d=shape_nn, g=input_buffered, s=VSS, b=VSS)
    MP13 = pmos(NN_DRIVER_PMOS)(d=gate_nn, g=shape_nn, s=VDD, b=VDD)
    MN13 = nmos(NN_DRIVER_NMOS)(d=gate_nn, g=shape_nn, s=VSS, b=VSS)

    # X sense, high while X is about to fall
    MP14 = pmos(MINIMUM)(d=sense_inverted, g=X, s=VDD, b=VDD)
    MN14 = nmos(MINIMUM)(d=sense_inverted, g=X, s=VSS, b=VSS)
    MP15 = pmos(MINIMUM)(d=sense, g=sense_inverted, s=VDD, b=VDD)
    MN15 = nmos(MINIMUM)(d=sense, g=sense_inverted, s=VSS, b=VSS)

    # enable NAND, with the PN side at the foot of the stack
    MP16 = pmos(ENABLE_PMOS)(d=bridge_gate, g=sense, s=VDD, b=VDD)
    MP17 = pmos(ENABLE_TAP_PMOS)(d=bridge_gate, g=tap_pp, s=VDD, b=VDD)
    MP18 = pmos(ENABLE_TAP_PMOS)(d=bridge_gate, g=tap_np, s=VDD, b=VDD)
    MP19 = pmos(ENABLE_PMOS)(d=bridge_gate, g=shape_pn, s=VDD, b=VDD)
    MN16 = nmos(ENABLE_NMOS)(d=bridge_gate, g=sense, s=stack_1, b=VSS)
    MN17 = nmos(ENABLE_NMOS)(d=stack_1, g=tap_pp, s=stack_2, b=VSS)
    MN18 = nmos(ENABLE_NMOS)(d=stack_2, g=tap_np, s=stack_3, b=VSS)
    MN19 = nmos(ENABLE_NMOS)(d=stack_3, g=shape_pn, s=VSS, b=VSS)

    # bridge between X and node A
    MP20 = pmos(BRIDGE_WIDTH)(d=node_a, g=bridge_gate, s=X, b=VDD)

    # PP and PN drive node A, the gate of P
    MP21 = pmos(PP_WIDTH)(d=node_a, g=gate_pp, s=VDD, b=VDD)
    MN21 = nmos(PN_WIDTH)(d=node_a, g=gate_pn, s=VSS, b=VSS)

    # NP and NN drive node B, the gate of N
    MP22 = pmos(NP_WIDTH)(d=node_b, g=gate_np, s=VDD, b=VDD)
    MN22 = nmos(NN_WIDTH)(d=node_b, g=gate_nn, s=VSS, b=VSS)

    # output stage
    MP23 = pmos(P_WIDTH)(d=X, g=node_a, s=VDD, b=VDD)
    MN23 = nmos(N_WIDTH)(d=X, g=node_b, s=VSS, b=VSS)
