#!/usr/bin/env python3
# Review deck runner

import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..', '..'))
PDK = '/opt/pdk/ihp-sg13g2/libs.tech/ngspice'
MODELS = PDK + '/models'

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    'tt': ('tt', 1.2, 27, 'typ', 'typ'),
    'slow': ('ss', 1.08, -40, 'wcs', 'wcs'),
    'fast': ('ff', 1.32, 105, 'bcs', 'bcs'),
    'fast_low': ('ff', 1.08, 105, 'bcs', 'bcs'),
    'fast_cold': ('ff', 1.32, -40, 'bcs', 'bcs'),
    'slow_hot': ('ss', 1.08, 105, 'wcs', 'wcs'),
}
OTHERS = ['yelmon_ota1', 'yelmon_ota2', 'yelmon_loopfilter', 'yelmon_latch', 'yelmon_rzdrv']
CHANGED = ['yelmon_core', 'yelmon_support', 'yelmon_testsrc', 'yelmon_bias']

def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])

def main():
    deck, corner, variant = sys.argv[1], sys.argv[2], sys.argv[3]
    extra = sys.argv[4:]
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(ROOT, 'build', 'review', 'runs', f"{name}_{corner}_{variant}" + ''.join('_' + e.replace('=', '') for e in extra))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(PDK, '.spiceinit'), folder)

    # pick the cells of the variant
    cells = [os.path.join(ROOT, 'spice', c + '.spice') for c in OTHERS]
    source = os.path.join(ROOT, 'build', 'review', 'proposed') if variant == 'proposed' else os.path.join(ROOT, 'spice')
    joined = variant in ('proposed', 'built')
    cells += [os.path.join(source, c + '.spice') for c in CHANGED]
    with open(deck) as handle:
        text = handle.read()
    title, body = text.split('\n', 1)
    swap = {
        '{SUPPORT_EXTRA}': ' VBPB' if joined else '',
        '{BIAS_VBP}': 'VBPB' if joined else 'VBP',
        '{TEST_EXTRA}': ' MI_X' if joined else '',
    }
    for key, value in swap.items():
        body = body.replace(key, value)
    for item in extra:
        key, value = item.split('=')
        body = body.replace('{' + key.upper() + '}', value)
    params = "\n".join([header(corner)] + [f".include {c}" for c in cells])
    with open(os.path.join(folder, 'run.sp'), 'w') as handle:
        handle.write(title + "\n" + params + "\n" + body)

    # run in its own folder
    print(f"running {name} at {corner} on the {variant} circuit in {folder}", flush=True)
    env = dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT='/opt/pdk')
    result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, env=env, capture_output=True, text=True)
    with open(os.path.join(folder, 'run.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if ' = ' in line and not line.startswith(('Note', 'Warning', 'Doing', 'Reference', 'No.', 'Circuit', 'Date')):
            print(line)
    if result.returncode:
        print(f"ngspice returned {result.returncode}; see {folder}/run.log")

main()
