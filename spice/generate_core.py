#!/usr/bin/env python3
# Core, support and test-source netlist writer

import os
import sys

# Write beside this script, or into the folder given
HERE = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
os.makedirs(HERE, exist_ok=True)

# Junction areas and perimeters by the kit's formula for several fingers
Z1, Z2 = 0.34, 0.38
def junc(w, ng):
    wf = w / ng
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2); p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    As = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2); Ad = wf * Z2 / 2 * ng
    Ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2); Pd = (wf + Z2) * ng
    return As, Ad, Ps, Pd
def mos(name, d, g, s, b, kind, w, l, ng=1):
    As, Ad, Ps, Pd = junc(w, ng)
    return (f"x{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u ng={ng}\n"
            f"+ as={As:.4g}p ad={Ad:.4g}p ps={Ps:.4g}u pd={Pd:.4g}u")
def header(title):
    # first lines of a written cell
    return [f"* {title}", "* Written by spice/generate_core.py; change the script, not this file."]

def write_cell(name, lines):
    # close the subcircuit and write it beside the script
    lines += ["", f".ends {name}"]
    path = os.path.join(HERE, name + '.spice')
    with open(path, 'w') as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")

def pstack(name, d, g, top, w, l, ng, mid):
    # two long PMOS in series, the pair acting as one device of twice the length
    return mos(name + 'a', mid, g, top, 'VDD', 'pmos', w, l, ng) + "\n" + mos(name + 'b', d, g, mid, 'VDD', 'pmos', w, l, ng)

def resistor(name, a, b, w, l):
    # kit rppd, its body on VSS
    return f"x{name} {a} {b} VSS rppd w={w:g}u l={l:g}u"

def degenerated(prefix, drain, gate, scale=1.0, cascode=True, single=None):
    # unit source: rppd from VDD, one PMOS, and its cascode on VBPC; scale multiplies the widths
    # The resistor is two halves in series, which the drawn core places either side of its centre.
    w, l, ng = UNIT_PMOS
    if single:
        lines = [resistor(prefix + 'r', 'VDD', prefix + '_s', *single)]
    else:
        width = RESISTOR_WIDTH.get(scale, UNIT_R[0] * scale)
        lines = [resistor(prefix + 'ra', 'VDD', prefix + '_r', width, UNIT_R[1] / 2),
                 resistor(prefix + 'rb', prefix + '_r', prefix + '_s', width, UNIT_R[1] / 2)]
    if not cascode:
        lines.append(mos(prefix, drain, gate, prefix + '_s', 'VDD', 'pmos', w * scale, l, round(ng * scale)))
        return "\n".join(lines)
    cw, cl, cng = UNIT_CASCODE
    lines.append(mos(prefix, prefix + '_c', gate, prefix + '_s', 'VDD', 'pmos', w * scale, l, round(ng * scale)))
    lines.append(mos(prefix + 'c', drain, 'VBPC', prefix + '_c', 'VDD', 'pmos', cw * scale, cl, round(cng * scale)))
    return "\n".join(lines)

def pmos_unit(prefix, drain, cascode=True):
    # 12.5 uA source from VBP
    return degenerated(prefix, drain, 'VBP', 1.0, cascode)

def nmos_inputs(prefix, count, drain, line, bottom, cascode):
    # input units of a cascoded NMOS mirror, their bottoms on the gate line and their drains joined
    return "\n".join(mos(f'{prefix}{i}', f'{prefix}{i}_x', line, 'VSS', 'VSS', 'nmos', *bottom) + "\n" +
                     mos(f'{prefix}{i}c', drain, 'VBNC', f'{prefix}{i}_x', 'VSS', 'nmos', *cascode)
                     for i in range(1, count + 1))

def nmos_output(prefix, line, out, bottom, cascode):
    # output unit of that mirror; its cascode gate PREFIX_g is driven by an equalizer
    return (mos(prefix, prefix + '_x', line, 'VSS', 'VSS', 'nmos', *bottom) + "\n" +
            mos(prefix + 'c', out, prefix + '_g', prefix + '_x', 'VSS', 'nmos', *cascode))

def equalizer(prefix, reference, sensed, gate):
    # five-transistor amplifier that drives gate until sensed equals reference; 2.5 uA tail from VBPB
    return "\n".join([
        pstack(prefix + 't', prefix + '_s', 'VBPB', 'VDD', 12, 10, 2, prefix + 't_m'),
        mos(prefix + 'p1', prefix + '_d', reference, prefix + '_s', 'VDD', 'pmos', *EQ_DEVICE),
        mos(prefix + 'p2', gate, sensed, prefix + '_s', 'VDD', 'pmos', *EQ_DEVICE),
        mos(prefix + 'n1', prefix + '_d', prefix + '_d', 'VSS', 'VSS', 'nmos', *EQ_DEVICE),
        mos(prefix + 'n2', gate, prefix + '_d', 'VSS', 'VSS', 'nmos', *EQ_DEVICE),
    ])

def dump_hold():
    # two-stage amplifier that holds the dump node at SUM and sinks the DAC current into DUMP
    return "\n".join([
        "* dump node held at the level of SUM",
        "* With the dump node at ground the steering node sat one source-gate drop above ground in the",
        "* dump state. At fast that is below SUM, so the node rose 51 mV at each pulse and the charge",
        "* for the rise went to the dump (1.7% of the pulse). Both switches now see the same drain",
        "* voltage, so the node stays put. The pair senses SUM itself because the cell has no VCM1.",
        "* tail, a short 2.5 uA copy",
        mos('dht', 'dump_tail', 'VBPB', 'VDD', 'VDD', 'pmos', *HOLD_TAIL),
        "* pair in its own well, for headroom at slow",
        "* The pair senses the held node through HOLD_SENSE, which every netlist joins to HOLD outside",
        "* the cell, so that the loop bench can open the loop there.",
        mos('dhp1', 'dump_load', 'HOLD_SENSE', 'dump_tail', 'dump_tail', 'pmos', *HOLD_PAIR),
        mos('dhp2', 'dump_gate', 'SUM', 'dump_tail', 'dump_tail', 'pmos', *HOLD_PAIR),
        "* load mirror 2/2, long to halve the offset: 9.6 mV at 3 sigma against 20.8 mV at 2/0.5",
        mos('dhn1', 'dump_load', 'dump_load', 'VSS', 'VSS', 'nmos', *HOLD_LOAD),
        mos('dhn2', 'dump_gate', 'dump_load', 'VSS', 'VSS', 'nmos', *HOLD_LOAD),
        "* standing 2.5 uA into the dump node",
        "* Feed the node while the pulse is on, when the switch brings it nothing. Without it the sink",
        "* pulled the dump node to -0.26 V during each pulse.",
        mos('dhb', 'HOLD', 'VBPB', 'VDD', 'VDD', 'pmos', *HOLD_BIAS),
        "* sink, short and wide for the 65 uA of the dump state at a low gate voltage",
        mos('dhs', 'HOLD', 'dump_gate', 'DUMP', 'VSS', 'nmos', *HOLD_SINK),
        "* Miller capacitor, 0.1 pF, with a 40 kOhm rppd in series",
        "* While the pulse is on, the sink carries only the standing 2.5 uA, and its gm puts the",
        "* capacitor's right-half-plane zero near twice the unity-gain frequency: 55 degrees of margin",
        "* at tt. The resistor, above 1/gm of the sink in both states, moves the zero into the left",
        "* half plane.",
        f"xdhc dump_gate dump_zero cap_cmim w={HOLD_CC_SIDE:g}u l={HOLD_CC_SIDE:g}u",
        f"xdhr dump_zero HOLD VSS rppd w=0.5u l={HOLD_RZ_LENGTH:g}u",
    ])

# ------------------------------------------------------------------ sizes
# current-source unit: rppd width and length (14.5 kOhm, 0.18 V at 12.5 uA), PMOS, cascode
UNIT_R = (2, 112)
UNIT_PMOS = (128, 8, 20)
UNIT_CASCODE = (20, 2, 5)

# resistor widths of the scaled units: the rppd's head resistance makes a 3.2 um resistor conduct
# 0.22% less than 1.6 times a 2 um one, and 3.205 um puts the test units within 0.07% of 1.6
RESISTOR_WIDTH = {1.6: 3.205}

# VBPB line: replica scale of the VBNC branch, its resistor, VBNC diode and its twin
VBNC_SCALE = 0.2
VBNC_R = (0.5, 140)
VBNC_DIODE = (1.15, 4, 1)

# Vds equalizer pair and load
EQ_DEVICE = (4, 10, 1)
# gate-line follower, its sink and diode, and the feedforward capacitor's side (one 30 pF plate)
FOLLOWER = (30, 10, 3)
SINK_DIODE = (160, 10, 16)
SINK = (960, 10, 96)
CFF_SIDE = 141.4

# follower current shaping: stack diode, gate-line replica, translinear device, its resistor length, PMOS pair
SHAPE_TOP = (10, 10, 1)
SHAPE_REPLICA = (5, 10, 1)
SHAPE_DEVICE = (5, 10, 1)
SHAPE_RESISTOR_L = 18.38
SHAPE_PMOS = (4, 4, 1)

# output cascode, and the swap gate's PMOS and NMOS
OUTPUT_CASCODE = (40, 2, 4)
SWAP_P = (100, 0.13, 10)
SWAP_N = (2, 0.13, 1)
SHUNT = (1, 0.13, 1)
SELECT_LOW = (4, 0.5, 1)
SELECT_HIGH = (20, 0.5, 4)

# dump hold amplifier: tail, standing current, pair, load mirror, sink and Miller capacitor side
HOLD_TAIL = (2.5, 4, 1)
HOLD_BIAS = (2.5, 4, 1)
HOLD_PAIR = (4, 1, 1)
HOLD_LOAD = (2, 2, 1)
HOLD_SINK = (50, 0.5, 10)
HOLD_CC_SIDE = 8.16
HOLD_RZ_LENGTH = 76.92

# ------------------------------------------------------------------ core
L = header("yelmon converter core")
A = L.append
A(".subckt yelmon_core VDD VSS IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM")
A("")
A("* reference unit, 12.5 uA through 14.5 kOhm (0.18 V) and a 128/8 PMOS under a 20/2 cascode")
A("* The resistor's drop, not the device's overdrive, sets the unit's white noise (4kT/R for large")
A("* gm*R), and it divides the flicker noise by (1 + gm*R)^2. The reference's noise reaches the five DAC")
A("* units coherently, so it set three quarters of the DAC's noise with the undegenerated pair.")
A(pmos_unit('ref', 'IREF'))
A("* join IREF and VBP, the unit's gate line")
A("xtie IREF VBP VSS rppd w=2u l=1u")
A("")
A("* DAC units, twins of the reference unit")
for i in range(1, 6):
    A(pmos_unit(f'dac{i}', 'STEER'))
A("")
A("* pedestal, two twins of a DAC unit into the mirror input, 25 uA that the mirror divides to 3.125 uA")
A("* The twins have no cascode, because the input node reaches 0.73 V at slow with 200 uA and leaves")
A("* them about 0.35 V. The resistor keeps their output resistance high without it.")
A("* The mirror never runs below 25 uA, so its input units stay above their zero-Vgs current at fast")
A("* (about 2.5 uA each, the long NMOS threshold near 0.08 V at 105 C), where an empty mirror")
A("* leaves its output unit carrying about 0.5 uA of its own.")
A(pmos_unit('ped1', 'IIN_INT', cascode=False))
A(pmos_unit('ped2', 'IIN_INT', cascode=False))
A("")
A("* dummy resistor halves at the ends of the resistor row, both ends on VDD")
A(resistor('rdum1', 'VDD', 'VDD', UNIT_R[0], UNIT_R[1] / 2))
A(resistor('rdum2', 'VDD', 'VDD', UNIT_R[0], UNIT_R[1] / 2))
A("")
A("* mirror input, eight units of 25 uA at full scale; bottoms 120/10 (Vdsat 0.15 V at tt), cascodes 100/2")
A("* The cascode drains take the input current and the bottoms' gates hang on IGATE, which the")
A("* support cell drives. The bottoms' drains are joined as MI_X, where the test units feed in.")
inputs = nmos_inputs('mi', 8, 'IIN_INT', 'IGATE', (120, 10, 12), (100, 2, 10))
for i in range(1, 9):
    inputs = inputs.replace(f'mi{i}_x', 'MI_X')
A(inputs)
A("")
A("* mirror output unit, Iin/8 out of SUM, its 40/2 cascode on the equalizer")
A(nmos_output('mo', 'IGATE', 'SUM', (120, 10, 12), OUTPUT_CASCODE).replace('mo_x', 'MO_X').replace('mo_g', 'MO_G'))
write_cell('yelmon_core', L)

# ------------------------------------------------------------------ support
L = header("yelmon core support circuits")
A = L.append
A(".subckt yelmon_support VDD VSS VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM DUMP")
A("+ DACON DACONB HOLD HOLD_SENSE VBPB")
A("")
A("* steering pair, short and wide so the steering node stays near 0.58 V at slow")
A("* The dump switch drains into HOLD, which the amplifier below holds at SUM.")
A(mos('sws', 'SUM', 'DACONB', 'STEER', 'VDD', 'pmos', 100, 0.3, 10))
A(mos('swd', 'HOLD', 'DACON', 'STEER', 'VDD', 'pmos', 100, 0.3, 10))
A("xcsteer STEER VSS cparasitic c=30f")
A("")
A(dump_hold())
A("")
A("* cascode gate bias, a 2.5 uA degenerated copy of a unit into a 1.15/4 NMOS diode, about 0.46 V at tt")
A("* The long diode keeps the mirror bottoms 0.2 V or more from their knee, where the equalizer's")
A("* 6 mV systematic offset varied with current and gave -79 dBc of static second harmonic. Its width")
A("* sets the sink's bow, which the loop model shows as second harmonic: 1/4 gave a curvature of 0.158,")
A("* 0.212 and 0.114 per A at tt, slow and fast, 1.15/4 gives 0.056, 0.141 and -0.041.")
A(degenerated('nb', 'VBNC', 'VBP', VBNC_SCALE, cascode=False, single=VBNC_R))
A(mos('nbd', 'VBNC', 'VBNC', 'VSS', 'VSS', 'nmos', *VBNC_DIODE))
A("xcvbnc VBNC VSS cparasitic c=30f")
A("")
A("* bias line for the plain copies, a 2.5 uA twin of the VBNC diode into a PMOS diode")
A("* The diode has the current density of the undegenerated reference that these copies were sized")
A("* against, so VBPB sits where that reference held VBP and each copy keeps its current.")
A(mos('nbt', 'VBPB', 'VBNC', 'VSS', 'VSS', 'nmos', *VBNC_DIODE))
A(pstack('pb', 'VBPB', 'VBPB', 'VDD', 12.5, 10, 2, 'pb_m'))
A("")
A("* gate-line driver: a source follower from the input node charges IGATE (about 100 pF of gate)")
A("* from VDD, and its Vgs lifts the cascode drains 0.29 V (fast) to 0.37 V (slow) above IGATE at 100 uA")
A(mos('gf', 'VDD', 'IIN_INT', 'IGATE', 'VSS', 'nmos', *FOLLOWER))
A("")
A("* follower sink, 7.5 uA from a 1.25 uA copy into its own wide diode, six times narrower")
A("* Wide and long so that it stays near saturation with IGATE at 0.07 V at fast. A 3/2 sink on")
A("* VBNC sat in triode there, and its current followed IGATE into the follower's Vgs.")
A(pstack('gb', 'gbias', 'VBPB', 'VDD', 6, 10, 1, 'gb_m'))
A(mos('gd', 'gbias', 'gbias', 'VSS', 'VSS', 'nmos', *SINK_DIODE))
A(mos('gs', 'IGATE', 'gbias', 'VSS', 'VSS', 'nmos', *SINK))
A("")
A("* follower current shaping, a sink share inversely proportional to the mirror current")
A("* The body effect lifts the follower's Vgs with IGATE, and Cff carried that bend into the input")
A("* as second harmonic. gx sees a replica unit's gate voltage at 15 uA against IGATE, so six times")
A("* its current joins the sink in inverse proportion to the mirror current, the Vgs falls slightly")
A("* as IGATE rises, and Cff's current cancels the bend of the input node's other capacitance.")
A("* The 25 kOhm resistor keeps this positive feedback below the follower's gm near zero input,")
A("* where it still costs the gate-line loop about 3 degrees.")
A(pstack('gt', 'gtop', 'VBPB', 'VDD', 3, 10, 1, 'gt_m'))
A(mos('gtd', 'gtop', 'gtop', 'gmid', 'VSS', 'nmos', *SHAPE_TOP))
A(mos('gtr', 'gmid', 'gmid', 'VSS', 'VSS', 'nmos', *SHAPE_REPLICA))
A(mos('gx', 'gx_d', 'gtop', 'gx_s', 'VSS', 'nmos', *SHAPE_DEVICE))
A(f"xgxr gx_s IGATE VSS rhigh w=1u l={SHAPE_RESISTOR_L:g}u")
A(mos('gxp', 'gx_d', 'gx_d', 'VDD', 'VDD', 'pmos', *SHAPE_PMOS))
A(mos('gxm', 'gbias', 'gx_d', 'VDD', 'VDD', 'pmos', *SHAPE_PMOS))
A("")
A("* feedforward capacitor, 30 pF over the array")
A("* IIN_INT integrates the loop error and IGATE is a second pole at the follower's gm over 100 pF.")
A("* The capacitor makes a zero above that pole. With the current shaping, whose positive feedback")
A("* lowers the follower's effective gm near zero input, 25 pF left 58.8 degrees at ff and -40 C;")
A("* 30 pF gives 62.1 there. It also sets the balance of the shaping's cancellation: 37.5 pF gave")
A("* 65.5 degrees but only -81.7 dBc of second harmonic at tt, against -84.2 with 30 pF.")
A(f"xcff IIN_INT IGATE cap_cmim w={CFF_SIDE:g}u l={CFF_SIDE:g}u")
A("")
A("* mirror Vds equalizer: drives the output cascode gate so that the output bottom device sits at")
A("* the drain voltage of the first input unit, where the plain cascode's output resistance")
A("* (gm*ro near 40) would give about 0.3% over the output range")
A(equalizer('eq', 'MI_X', 'MO_X', 'MO_G'))
A("* Hold the cascode gate with 1 pF. SUM steps by about 60 mV at each DAC edge, and through the")
A("* cascode's overlap capacitance they pulled the 2.5 uA equalizer's output so far that the output")
A("* current averaged 7.5% low at 20 uA in the running loop.")
A("xcmog MO_G VSS cap_cmim w=25.82u l=25.82u")
write_cell('yelmon_support', L)

# ------------------------------------------------------------------ test source
L = header("yelmon test-mode input source")
A = L.append
A(".subckt yelmon_testsrc VDD VSS IIN IIN_INT TEST TSEL VBP VBPC MI_X")
A("")
A("* mode inverters")
A(mos('it_n', 'TESTB', 'TEST', 'VSS', 'VSS', 'nmos', 1, 0.13))
A(mos('it_p', 'TESTB', 'TEST', 'VDD', 'VDD', 'pmos', 2, 0.13))
A("")
A("* second inverter, the PMOS switch's gate")
A(mos('id_n', 'TESTD', 'TESTB', 'VSS', 'VSS', 'nmos', 1, 0.13))
A(mos('id_p', 'TESTD', 'TESTB', 'VDD', 'VDD', 'pmos', 2, 0.13))
A("")
A("* swap switch, a transmission gate on while TEST is low")
A("* The PMOS carries the current once the input node sits above 0.5 V. The NMOS serves the low")
A("* input node at fast and low current. It is small because its gate tunnels into the input (200 um^2")
A("* of NMOS gate at VDD leaked about 1 uA at fast), and of minimum length because a 10/0.5 um device")
A("* leaked about 240 nA from the input node into the pin in test mode at fast.")
A(mos('swp', 'IIN_INT', 'TESTD', 'IIN', 'VDD', 'pmos', *SWAP_P))
A(mos('swn', 'IIN_INT', 'TESTB', 'IIN', 'VSS', 'nmos', *SWAP_N))
A("")
A("* pin shunt, on in test mode")
A("* Hold IIN near VSS while the swap switch is open. Left alone, the photocurrent lifts the pin above")
A("* VDD and the switch's PMOS, its gate at VDD, conducts it into the input node. A minimum-length")
A("* device has the highest threshold, so it leaks 1.5 nA in normal mode at fast.")
A(mos('shunt', 'IIN', 'TEST', 'VSS', 'VSS', 'nmos', *SHUNT))
A("")
A("* test-unit gate line, on VBP in test mode and on VDD otherwise")
A("* On VBP the units would hold about two thirds of its gate area. Their gate tunnelling current")
A("* would come out of the reference diode in normal mode and lower the DAC current against IREF")
A("* by about 0.8% at tt.")
A("* In test mode every current is a copy of the same line, so the leakage cancels in the density.")
A(mos('tgn', 'VBT', 'TEST', 'VBP', 'VSS', 'nmos', 10, 0.13))
A("* The PMOS is 2/1 because a 10/0.13 device, off at Vgs = 0 in normal mode, leaked 34 nA from the")
A("* parked line into VBP at fast and lowered every copy of VBP by 0.27% against IREF.")
A(mos('tgp', 'VBT', 'TESTB', 'VBP', 'VDD', 'pmos', 2, 1))
A(mos('tgu', 'VBT', 'TEST', 'VDD', 'VDD', 'pmos', 1, 0.13))
A("")
A("* 20 uA units, DAC units scaled by 1.6 in resistor and device width at the same finger width,")
A("* so the test currents keep 1.6 and 14.4 times IREF")
A(degenerated('tl', 'tl_o', 'VBT', 1.6))
for i in range(1, 9):
    A(degenerated(f'th{i}', 'th_o', 'VBT', 1.6))
A("")
A("* select switches into the mirror's bottom drains: 20 uA with TEST, 160 uA more with TEST and TSEL")
A("* MI_X sits near 0.2 V, so NMOS switches pass the current with their gates at VDD and the units")
A("* keep their headroom. A PMOS switch would need its source near 0.7 V at slow. The input")
A("* cascodes carry only the pedestal in test mode.")
A(mos('sl', 'tl_o', 'TEST', 'MI_X', 'VSS', 'nmos', *SELECT_LOW))
A(mos('sh1', 'th_o', 'TEST', 'th_s', 'VSS', 'nmos', *SELECT_HIGH))
A(mos('sh2', 'th_s', 'TSEL', 'MI_X', 'VSS', 'nmos', *SELECT_HIGH))
write_cell('yelmon_testsrc', L)
