#!/usr/bin/env python3
# Degenerated-source front end for review decks

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SPICE = os.path.join(HERE, '..', '..', '..', 'spice')
OUT = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, '..', '..', '..', 'build', 'review'))

# Write the present cells into OUT with the project's own writer
sys.argv = [sys.argv[0], OUT]
sys.path.insert(0, os.path.abspath(SPICE))
import generate_core as present
mos = present.mos

UNIT_R = (2, 135)
UNIT_P = (128, 8, 16)
VBPC_R = (1, 282)
TWIN_R = (1, 340)
TWIN_P = (25.6, 8, 4)
TEST_R = (3.2, 135)
TEST_P = (204.8, 8, 16)
EQUALIZER = (16, 10, 1)
EQ_NMOS = EQUALIZER
VBNC_DIODE = (4, 16, 1)

def rppd(name, a, b, size):
    return f"x{name} {a} {b} VSS rppd w={size[0]:g}u l={size[1]:g}u"

def source(prefix, gate, drain, resistor, device, cascode=None):
    # probe, resistor from VDD, one PMOS, and a cascode on VBPC unless none is given
    lines = [f"v{prefix}p VDD {prefix}_t 0", rppd(prefix + 'r', prefix + '_t', prefix + '_s', resistor)]
    if cascode is None:
        lines.append(mos(prefix, drain, gate, prefix + '_s', 'VDD', 'pmos', *device))
    else:
        lines.append(mos(prefix, prefix + '_c', gate, prefix + '_s', 'VDD', 'pmos', *device))
        lines.append(mos(prefix + 'c', drain, 'VBPC', prefix + '_c', 'VDD', 'pmos', *cascode))
    return "\n".join(lines)

def replace(text, old, new, count=1):
    # substitute and insist that the present netlist still holds the old text
    found = text.count(old)
    if found != count:
        raise SystemExit(f"expected {count} of {old!r}, found {found}")
    return text.replace(old, new)

def drop_instances(text, names):
    # remove instances with their continuation lines
    out, skip = [], False
    for line in text.splitlines():
        if line.startswith('+') and skip:
            continue
        skip = bool(line.split()) and line.split()[0] in names
        if not skip:
            out.append(line)
    return "\n".join(out) + "\n"

def read(name):
    with open(os.path.join(OUT, name + '.spice')) as handle:
        return handle.read()

def write(name, text):
    path = os.path.join(OUT, name + '.spice')
    with open(path, 'w') as handle:
        handle.write(text)
    print(f"wrote {path}")

# Core: degenerated reference, DAC and pedestal units, bottoms joined into MI_X
core = read('yelmon_core')
units = [f'dac{i}' for i in range(1, 6)] + ['ref', 'ped1', 'ped2']
names = set()
for unit in units:
    names |= {f'x{unit}a', f'x{unit}b', f'x{unit}c'}
core = drop_instances(core, names)
cascode = (85, 2, 10)
block = [source('ref', 'VBP', 'IREF', UNIT_R, UNIT_P, cascode)]
block += [source(f'dac{i}', 'VBP', 'STEER', UNIT_R, UNIT_P, cascode) for i in range(1, 6)]
block += [source(f'ped{i}', 'VBP', 'IIN_INT', UNIT_R, UNIT_P) for i in (1, 2)]
core = replace(core, "xtie IREF VBP", "\n".join(block) + "\nxtie IREF VBP")
core = re.sub(r'\bmi[2-8]_x\b', 'MI_X', core)
write('yelmon_core', core)

# Support: VBPB from a degenerated twin, every other copy moved to it, larger equalizer
support = read('yelmon_support')
support = replace(support, "+ DACON DACONB HOLD HOLD_SENSE", "+ DACON DACONB HOLD HOLD_SENSE VBPB")
support = drop_instances(support, {'xnba', 'xnbb', 'xnbd'})
chain = [
    source('nb', 'VBP', 'VBNC', TWIN_R, TWIN_P),
    mos('nbd', 'VBNC', 'VBNC', 'VSS', 'VSS', 'nmos', *VBNC_DIODE),
    mos('pbn', 'VBPB', 'VBNC', 'VSS', 'VSS', 'nmos', *VBNC_DIODE),
    present.pstack('pbd', 'VBPB', 'VBPB', 'VDD', 12, 10, 2, 'pbd_m'),
]
support = replace(support, "xcvbnc VBNC VSS", "\n".join(chain) + "\nxcvbnc VBNC VSS")
for name in ('xdht', 'xdhb', 'xgba', 'xgbb', 'xgta', 'xgtb', 'xeqta', 'xeqtb'):
    support = re.sub(rf'^({name} \S+) VBP ', r'\1 VBPB ', support, flags=re.M)
for name in ('xeqp1', 'xeqp2', 'xeqn1', 'xeqn2'):
    pattern = rf'^({name} .*?) w=4u l=10u ng=1\n\+ .*$'
    device = mos('X', 'a', 'b', 'c', 'd', 'pmos', *EQUALIZER).split('\n')[1]
    support, found = re.subn(pattern, rf'\1 w=16u l=10u ng=1\n{device}', support, flags=re.M)
    if found != 1:
        raise SystemExit(f"equalizer device {name} not found")
if re.search(r' VBP VDD VDD sg13', support):
    raise SystemExit("a support copy is still on VBP")
write('yelmon_support', support)

# Test source: degenerated 1.6x units on VBT, select switches into MI_X
test = read('yelmon_testsrc')
test = replace(test, ".subckt yelmon_testsrc VDD VSS IIN IIN_INT TEST TSEL VBP VBPC",
               ".subckt yelmon_testsrc VDD VSS IIN IIN_INT TEST TSEL VBP VBPC MI_X")
names = {'xtla', 'xtlb', 'xtlc'}
for i in range(1, 9):
    names |= {f'xth{i}a', f'xth{i}b', f'xth{i}c'}
test = drop_instances(test, names)
block = [source('tl', 'VBT', 'tl_o', TEST_R, TEST_P, (136, 2, 16))]
block += [source(f'th{i}', 'VBT', 'th_o', TEST_R, TEST_P, (136, 2, 16)) for i in range(1, 9)]
test = replace(test, "* select switches", "\n".join(block) + "\n\n* select switches")
test = replace(test, "xsl IIN_INT TESTB tl_o", "xsl MI_X TESTB tl_o")
test = replace(test, "xsh2 IIN_INT TSELB th_s", "xsh2 MI_X TSELB th_s")
write('yelmon_testsrc', test)

# Bias: copies on VBPB, VBPC diode under its resistor
with open(os.path.join(SPICE, 'yelmon_bias.spice')) as handle:
    bias = handle.read()
bias = replace(bias, ".subckt yelmon_bias VDD VSS VBP VBPC", ".subckt yelmon_bias VDD VSS VBPB VBPC")
bias = replace(bias, " VBP VDD VDD sg13_lv_pmos", " VBPB VDD VDD sg13_lv_pmos", 3)
bias = replace(bias, "xmcd VBPC VBPC VDD VDD", "vmcp VDD cd_t 0\n" + rppd('mcr', 'cd_t', 'cd_s', VBPC_R) + "\nxmcd VBPC VBPC cd_s VDD")
write('yelmon_bias', bias)
