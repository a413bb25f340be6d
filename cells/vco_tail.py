#!/usr/bin/env python3
"""Writes cells/vco_tail.spice: python3 cells/vco_tail.py > cells/vco_tail.spice"""
import sys

# sizes, overridable as name=value on the command line
p = dict(wf=6, wen=6, nfen=8, wsw=3, kw=0.42, kl=3.3, rls=10, rdl=65, cdw=10, cdl=5, cbias=4)
for argument in sys.argv[1:]:
    key, value = argument.split('=')
    p[key] = float(value)

NF = 'sky130_fd_pr__nfet_01v8'
def dev(name, d, g, s, w, l, nf=1, note=None):
    nf = int(nf)
    tw = w * nf
    a = 0.29 * tw
    pp = 2 * (tw + nf * 0.29)
    line = f"{name} {d} {g} {s} vss {NF} L={l:g} W={tw:g} nf={nf} ad={a:.4g} as={a:.4g} pd={pp:.4g} ps={pp:.4g}"
    return line + (f" $ {note}" if note else "")

def pdev(name, d, g, s, w, l, note=None):
    a = 0.29 * w
    pp = 2 * (w + 0.29)
    line = f"{name} {d} {g} {s} vdd sky130_fd_pr__pfet_01v8 L={l:g} W={w:g} nf=1 ad={a:.4g} as={a:.4g} pd={pp:.4g} ps={pp:.4g}"
    return line + (f" $ {note}" if note else "")

def finger(name, d, note=None):
    return dev(name, d, 'nbias', 'vss', p['wf'], 0.5, 1, note)

o = []
o.append('.subckt vco_tail tail nbias iref en amp0 amp1 amp2 amp3 vdd vss')
o.append('* Written by cells/vco_tail.py; change the script, not this file.')
o.append('')
o.append('* REFERENCE')
o.append(dev('XB', 'iref', 'en', 'dgate', 2, 0.5, 1, 'iref block, 2 kohm on'))
o.append('* XR2 drops iref by 0.22 V, so the diode drains sit near the output fingers\' VDS and the')
o.append('* mirror ratio holds at the tail\'s level.')
o.append(f"XR2 dgate ref vss sky130_fd_pr__res_high_po_0p35 L={p['rls']:g} $ 11 kohm level shift")
for i in range(4):
    o.append(dev(f'XD{i+1}', 'ref', 'dgate', 'vss', p['wf'], 0.5, 1, '5 uA, gm/ID 20' if i == 0 else None))
o.append('')
o.append('* NBIAS ISOLATION')
o.append('* While en is low the middle node sits at vdd, so the nbias-side device is held at VGS = -nbias')
o.append('* and leaks far less than a single switch with the grounded diode behind it.')
o.append(dev('XI1', 'dgate', 'late', 'mid', 1, 0.5))
o.append(dev('XI2', 'mid', 'late', 'nbias', 1, 0.5))
o.append(pdev('XPM', 'mid', 'late', 'vdd', 0.42, 0.5))
o.append('')
o.append('* JOIN DELAY')
o.append('* The diode joins nbias only after the iref net has discharged onto it. The NAND drops late')
o.append('* within the falling en edge, so the hold starts before the diode collapses.')
o.append(f"XRD en slow vss sky130_fd_pr__res_high_po_0p35 L={p['rdl']:g} $ 72 kohm")
o.append(dev('XCD', 'vss', 'slow', 'vss', p['cdw'], p['cdl'], 1, '0.35 pF, 15 ns to the NAND threshold'))
o.append(pdev('XNP1', 'lateb', 'en', 'vdd', 0.42, 0.5))
o.append(pdev('XNP2', 'lateb', 'slow', 'vdd', 0.42, 0.5))
o.append(dev('XNN1', 'lateb', 'en', 'stack', 0.42, 0.5))
o.append(dev('XNN2', 'stack', 'slow', 'vss', 0.42, 0.5))
o.append(pdev('XLP', 'late', 'lateb', 'vdd', 0.42, 0.5))
o.append(dev('XLN', 'late', 'lateb', 'vss', 0.42, 0.5))
o.append('')
o.append('* ENABLE')
o.append(dev('XEN', 'tail', 'en', 'rail', p['wen'], 0.15, p['nfen'], '16 ohm, 8 mV at 0.47 mA'))
o.append('')
o.append('* UNITS ALWAYS ON')
for i in range(33):
    o.append(finger(f'XU{i+1:02d}', 'rail', '11 units of 15 uA' if i == 0 else None))
for bit in range(4):
    n = 2 ** bit
    o.append('')
    o.append(f'* AMP{bit}, {n} UNIT' + ('S' if n > 1 else ''))
    for j in range(n):
        o.append(dev(f'XS{bit}{chr(97+j)}', 'rail', f'amp{bit}', f'leg{bit}', p['wsw'], 0.15, 1,
                     '0.3 kohm, 4 mV per unit' if (bit == 0) else None))
    for j in range(3 * n):
        o.append(finger(f'XM{bit}{j+1:02d}', f'leg{bit}'))
o.append('')
o.append('* KEEP-ALIVE')
o.append(dev('XK', 'tail', 'nbias', 'vss', p['kw'], p['kl'], 1, '0.3 uA, not switched'))
o.append('')
o.append('* NBIAS DECOUPLING')
o.append('* About 12 pF holds the enable kick on nbias to a few mV. Without it the tail and sink fingers,')
o.append('* whose drains step up at enable, lift nbias by 50 mV and the tail current doubles for several ns.')
o.append('* Keep L short, because a long channel cannot deliver its charge within the en edge.')
o.append('* Fingers 15 um wide draw it as 60 devices, not 180: each drawn finger is a device of its')
o.append('* own in the extracted core, and each costs simulation time.')
for i in range(int(p['cbias'])):
    o.append(dev(f'XC{i+1:02d}', 'vss', 'nbias', 'vss', 15, 2, 15, '3.1 pF at 6.8 fF/um2' if i == 0 else None))
o.append('.ends vco_tail')
print('\n'.join(o))
