"""One read column with the control, delay line, decoders, a write driver and the 16 sense amplifiers on VREF.

The margin and trim benches share it. The column comes from signoff's netlist, schematic or extracted.
"""

from sawtail import netlist, stimulus

# What the other 15 columns add to each wordline and column control: their piece of the wire in the drawn column's
# extraction (3.1 fF of WWL, 2.8 of RWL, 7.2 of PRE_B, 2.5 of NTAIL_EN, 11.5 of SE and 4.2 of VREF) and the gates
# on it (two pass gates, one read access device, the precharge and the reference switch, and Ntail, at about 0.75 fF
# for a minimum device and 1.6 fF for Ntail). The other sense amplifiers are simulated (OTHER_AMPLIFIERS), so SE and
# VREF get only the wire.
OTHER_COLUMNS = {"wwl": "70f", "rwl": "55f", "pre_b": "130f", "ntail_en": "60f", "se": "175f", "vref": "65f"}


# The sense point: the split between RBL and VREF is taken as SE rises through this share of the supply, before the
# kickback dummies lift the bitline. The model takes its SE times, and so its read decision, at the same point.
SENSE_SHARE = 0.1

# The other 15 sense amplifiers see the same RBL, VREF and SE, so they move alike and one of them stands for all:
# current-controlled sources draw 14 times its input, VREF and SE currents from those nets, and its DONE drives the
# DONE1 input of the control, copied to DONE2 to DONE15. This simulates 1 amplifier in place of 15, which cut a
# margin sample at tt from 46 to 34 CPU-seconds; the 15 share one mismatch draw, which gives the kickback on VREF
# the spread of one amplifier times 15.
OTHER_AMPLIFIERS = 15


def loading_amplifier(copies, done, precharge="pre_b"):
    """One sense amplifier reading a held 1, whose RBL, VREF and SE currents are drawn copies more times."""
    return ["vsrc_other src_other 0 {vdd}",
            "xdrive_other src_other 0 0 vbench vbench rbl_other sky130_fd_sc_hd__buf_2",
            "cother rbl_other 0 20f",
            "vsense_in rbl_other in_other 0", "vsense_vref vref vref_other 0", "vsense_se se se_other 0",
            f"xsa_other in_other vref_other {precharge} se_other q_other {done} vdd 0 sawtail_sense",
            f"fsense_in rbl_other 0 vsense_in {copies}", f"fsense_vref vref 0 vsense_vref {copies}",
            f"fsense_se se 0 vsense_se {copies}"]


# Nodes that the amplifier's reset holds at VDD while SE is low. Every run starts them there. From 0 V they rose
# through the reset devices and lifted REF and RBL by about 0.4 V through the pair's gates, and REF still sat
# 100 mV above VREF at the sense point of the first read (model bench, tt, extracted column).
RESET_NODES = ("tail", "da", "db", "outa", "outb")


def amplifier_at_rest(name):
    """.ic line starting one amplifier's reset nodes at VDD; name maps an inner net to its name in the deck."""
    return ".ic " + " ".join(f"v({name(net)})={{vdd}}" for net in RESET_NODES)


def other_amplifiers():
    text = loading_amplifier(OTHER_AMPLIFIERS - 1, "done1")
    text += [f"edone{bit} done{bit} 0 done1 0 1" for bit in range(2, OTHER_AMPLIFIERS + 1)]
    return text


def reference(first):
    """VREF's decoupling as in the macro's top level, and a switch that holds VREF at its source's level until 0.5 ns
    before the first edge, as a user's reference would be; the switch is open for the rest of the run."""
    return ["xvref_decap vref 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=20",
            f"vcharge charge 0 pwl(0 1 {first - 0.5}n 1 {first - 0.45}n 0)",
            "scharge vref_source vref charge 0 charge_switch",
            ".model charge_switch sw vt=0.5 vh=0 ron=1 roff=1e15"]


def words(name, count=16):
    return " ".join(f"{name}{i}" for i in range(count))


# the shortest clock-high phase that the datasheet allows, which gives the input latches the longest low phase
DUTY = 0.45


def lines(cycles, stored, code, kind, duty=DUTY, first=stimulus.FIRST_EDGE_NS):
    """Deck lines of the rig playing cycles, with the column's cells holding stored (row -> 0 or 1) at the start."""
    column = lambda path: netlist.node("xcol", path, kind)
    text = [
        f"xctrl clk we re sleep {words('waddr', 4)} {words('raddr', 4)} {words('d')}",
        f"+ done0 {' '.join(f'done{i}' for i in range(1, 16))}",
        f"+ wwlr rwlr wen wwlen ren pre_b ntail_en asleep {words('wa', 4)} {words('ra', 4)} {words('dl')} vdd 0 sawtail_ctrl",
        "xdelay rwlr trim0 trim1 trim2 asleep se vdd 0 sawtail_delay",
        f"xwdec {words('wa', 4)} wwlen asleep {words('wwl')} wwlr vdd 0 sawtail_rowdec",
        f"xrdec {words('ra', 4)} ren asleep {words('rwl')} rwlr vdd 0 sawtail_rowdec",
        "xwdrv dl0 wen wbl wblb vdd 0 sawtail_wdrv",
        f"xcol {words('rwl')} {words('wwl')} wbl wblb pre_b ntail_en se vref q0 done0 rbl 0 vdd 0 sawtail_column",
        "xnext0 q0 0 0 vbench vbench qnext0 sky130_fd_sc_hd__inv_2",
        "cwire0 q0 0 10f",
        *reference(first),
        "* sense amplifiers of the other 15 columns, reading a 1",
        *other_amplifiers(),
    ]
    for name, load in OTHER_COLUMNS.items():
        for net in [f"{name}{row}" for row in range(16)] if name in ("wwl", "rwl") else [name]:
            text.append(f"cload_{net} {net} 0 {load}")
    text += stimulus.sources(cycles, duty, first)
    text += stimulus.trim_pins(code)
    # The runs start from these initial conditions, since the operating point with 16 cells held by .ic takes up
    # to 700 iterations at sf_cold; the logic settles in the 2 ns before the first rising edge.
    for row in range(16):
        high, low = ("{vdd}", "0") if stored[row] else ("0", "{vdd}")
        text.append(f".ic v({column(f'xr{row}.q')})={high} v({column(f'xr{row}.qb')})={low}")
    text.append(f".ic v({column('xsa.hold')})=0 v({column('xsa.holdb')})={{vdd}}")
    text.append(".ic v(xsa_other.hold)={vdd} v(xsa_other.holdb)=0")
    text.append(amplifier_at_rest(lambda net: column(f"xsa.{net}")))
    text.append(amplifier_at_rest(lambda net: f"xsa_other.{net}"))
    text.append(".ic v(vref)={vdd-vref_drop} v(rbl)={vdd}")
    text.append(f".ic v({column('xsa.ref')})={{vdd-vref_drop}} v(xsa_other.ref)={{vdd-vref_drop}}")
    return text
