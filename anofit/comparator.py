# Comparator topology

from dataclasses import dataclass

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
KIT_PREFIX = "sky130_fd_pr__"

PORTS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")

# group name: device kind and what the group does
GROUPS = {
    "input_n": (NMOS, "preamplifier NMOS input pair, one unit of each side"),
    "input_p": (PMOS, "preamplifier PMOS input pair, one unit of each side"),
    "tail_n": (NMOS, "NMOS pair tail limiter, a long device with its gate on vdd"),
    "tail_p": (PMOS, "PMOS pair tail limiter, a long device with its gate on vss"),
    "fold_n": (NMOS, "diodes and mirrors that fold the PMOS pair current"),
    "load_p": (PMOS, "diode loads of the preamplifier outputs"),
    "equalize_p": (PMOS, "switch that shorts the preamplifier outputs while the preamplifier is off"),
    "equalize_n": (NMOS, "switch that shorts the folding nodes while the preamplifier is off"),
    "latch_tail": (NMOS, "StrongARM tail, clocked"),
    "latch_in": (NMOS, "StrongARM input pair"),
    "latch_n": (NMOS, "StrongARM cross-coupled NMOS"),
    "latch_p": (PMOS, "StrongARM cross-coupled PMOS"),
    "latch_reset": (PMOS, "StrongARM precharge switches"),
    "out_n": (NMOS, "output inverters"),
    "out_p": (PMOS, "output inverters"),
    "clk_n": (NMOS, "clock buffer, both stages"),
    "clk_p": (PMOS, "clock buffer, both stages"),
    "enable_n": (NMOS, "NOR of the outputs, its inverter and the NMOS tail switch"),
    "enable_p": (PMOS, "inverter of the tail enable and the PMOS tail switch"),
    "nor_p": (PMOS, "NOR pull-up"),
    "delay_p": (PMOS, "weak pull-up of the hold ramp eqd"),
    "delay_n": (NMOS, "pull-down that resets the hold ramp eqd at a decision"),
    "hold_n": (NMOS, "hold detector's pull-down"),
    "hold_diode": (NMOS, "diode under the hold detector's pull-down, which raises its threshold"),
    "hold_p": (PMOS, "pull-up that sets the hold at a decision"),
    "holdb_n": (NMOS, "pull-down that sets the complement of the hold at a decision"),
    "holdb_p": (PMOS, "pull-up of the complement of the hold as the hold clears"),
}


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    drain: str
    gate: str
    source: str
    body: str
    unit: int = 0

    @property
    def kind(self):
        return GROUPS[self.group][0]


def devices(counts):
    """Every transistor of the comparator; counts maps a group to its number of units."""
    rows = []

    def add(name, group, d, g, s, b):
        count = counts.get(group, 1)
        if count == 1:
            rows.append(Device(name, group, d, g, s, b))
            return
        for unit in range(1, count + 1):
            rows.append(Device(f"{name}_{unit}", group, d, g, s, b, unit))

    # preamplifier: NMOS pair into the PMOS diode loads
    add("mn_inp", "input_n", "an", "inp", "tn", "vss")
    add("mn_inn", "input_n", "ap", "inn", "tn", "vss")
    # Each tail is a long limiter at the supply with its gate on a supply, and a short switch to the pair, so that
    # the enable nets charge only the switch gates. The NMOS switch follows the slow-rising eqd, because a switch
    # that closes at once onto the limiter's discharged node kicks tn, and through the pair both inputs.
    add("mn_tail", "tail_n", "tn_limiter", "vdd", "vss", "vss")
    add("mn_tail_switch", "enable_n", "tn", "eqd", "tn_limiter", "vss")

    # preamplifier: PMOS pair folded onto the same outputs
    add("mp_inp", "input_p", "fp", "inp", "tp", "vdd")
    add("mp_inn", "input_p", "fn", "inn", "tp", "vdd")
    add("mp_tail", "tail_p", "tp_limiter", "vss", "vdd", "vdd")
    add("mp_tail_switch", "enable_p", "tp", "enb", "tp_limiter", "vdd")
    add("mn_fold_dp", "fold_n", "fp", "fp", "vss", "vss")
    add("mn_fold_mp", "fold_n", "ap", "fp", "vss", "vss")
    add("mn_fold_dn", "fold_n", "fn", "fn", "vss", "vss")
    add("mn_fold_mn", "fold_n", "an", "fn", "vss", "vss")
    add("mp_load_p", "load_p", "ap", "ap", "vdd", "vdd")
    add("mp_load_n", "load_p", "an", "an", "vdd", "vdd")

    # equalizers: closed from a decision until the input has settled in the next reset
    add("mp_eq", "equalize_p", "ap", "holdb", "an", "vdd")
    add("mn_eq", "equalize_n", "fp", "hold", "fn", "vss")

    # StrongARM latch
    add("mn_ltail", "latch_tail", "tl", "ck", "vss", "vss")
    add("mn_lin_p", "latch_in", "xp", "ap", "tl", "vss")
    add("mn_lin_n", "latch_in", "xn", "an", "tl", "vss")
    add("mn_lx_p", "latch_n", "lp", "ln", "xp", "vss")
    add("mn_lx_n", "latch_n", "ln", "lp", "xn", "vss")
    add("mp_lx_p", "latch_p", "lp", "ln", "vdd", "vdd")
    add("mp_lx_n", "latch_p", "ln", "lp", "vdd", "vdd")
    add("mp_rst_lp", "latch_reset", "lp", "ck", "vdd", "vdd")
    add("mp_rst_ln", "latch_reset", "ln", "ck", "vdd", "vdd")
    add("mp_rst_xp", "latch_reset", "xp", "ck", "vdd", "vdd")
    add("mp_rst_xn", "latch_reset", "xn", "ck", "vdd", "vdd")

    # output inverters: the side that falls first drives its output high
    add("mn_outp", "out_n", "outp", "lp", "vss", "vss")
    add("mp_outp", "out_p", "outp", "lp", "vdd", "vdd")
    add("mn_outn", "out_n", "outn", "ln", "vss", "vss")
    add("mp_outn", "out_p", "outn", "ln", "vdd", "vdd")

    # clock buffer: only the first inverter loads the clk pin
    add("mn_ckb", "clk_n", "ckb", "clk", "vss", "vss")
    add("mp_ckb", "clk_p", "ckb", "clk", "vdd", "vdd")
    add("mn_ck", "clk_n", "ck", "ckb", "vss", "vss")
    add("mp_ck", "clk_p", "ck", "ckb", "vdd", "vdd")

    # preamplifier enable: on in reset and until an output rises
    add("mp_nor_a", "nor_p", "en1", "outp", "vdd", "vdd")
    add("mp_nor_b", "nor_p", "en", "outn", "en1", "vdd")
    add("mn_nor_a", "enable_n", "en", "outp", "vss", "vss")
    add("mn_nor_b", "enable_n", "en", "outn", "vss", "vss")
    add("mn_enb", "enable_n", "enb", "en", "vss", "vss")
    add("mp_enb", "enable_p", "enb", "en", "vdd", "vdd")

    # hold ramp: falls with a decision, rises slowly in reset
    add("mn_eqd", "delay_n", "eqd", "enb", "vss", "vss")
    add("mp_eqd", "delay_p", "eqd", "enb", "vdd", "vdd")

    # Hold: set at a decision, cleared once eqd passes two NMOS thresholds, and its complement for the PMOS
    # equalizer. Each pull-up is off while its pull-down works, so no current flows while eqd ramps.
    add("mp_hold", "hold_p", "hold", "en", "vdd", "vdd")
    add("mn_hold", "hold_n", "hold", "eqd", "hold_s", "vss")
    add("mn_hold_diode", "hold_diode", "hold_s", "hold_s", "enb", "vss")
    add("mn_holdb", "holdb_n", "holdb", "enb", "vss", "vss")
    add("mp_holdb", "holdb_p", "holdb", "hold", "vdd", "vdd")
    return rows
