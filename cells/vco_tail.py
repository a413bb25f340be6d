#!/usr/bin/env python3
"""Writes the tail's netlist.

    python3 cells/vco_tail.py > cells/vco_tail.spice
    python3 cells/vco_tail.py probe=1 > benches/blocks/vco_tail_probe.spice

The second is the same circuit with the restore loop broken at the feedback input, as the
subcircuit vco_tail_probe, for the loop-gain run of benches/blocks/restore_step.sp only.
"""
import sys

# sizes, overridable as name=value on the command line
p = dict(wf=6, wen=6, nfen=8, wsw=3, kw=0.42, kl=3.3, wblock=10, wpath=4, wvb=6, nvb=4, rkeep=175, lkeep=17,
         wswitch=1, cvb=2, win=5, nfin=16, lin=0.35, wtail=4, ntail=9, nmirror=16, wstack=1, riso=2, cpt=2, nvf=2, wvp=4, nvo=8, wvd=2, lvd=1.35, nrs=4, lrs=0.35, wmsw=4, probe=0)
for argument in sys.argv[1:]:
    key, value = argument.split('=')
    p[key] = float(value)

NF = 'sky130_fd_pr__nfet_01v8'
PF = 'sky130_fd_pr__pfet_01v8'


def mos(model, bulk, name, d, g, s, w, l, nf=1, note=None):
    nf = int(nf)
    tw = w * nf
    a = 0.29 * tw
    pp = 2 * (tw + nf * 0.29)
    line = f"{name} {d} {g} {s} {bulk} {model} L={l:g} W={tw:g} nf={nf} ad={a:.4g} as={a:.4g} pd={pp:.4g} ps={pp:.4g}"
    return line + (f" $ {note}" if note else "")


def dev(name, d, g, s, w, l, nf=1, note=None):
    return mos(NF, 'vss', name, d, g, s, w, l, nf, note)


def pdev(name, d, g, s, w, l, nf=1, note=None):
    return mos(PF, 'vdd', name, d, g, s, w, l, nf, note)


def lvt(name, d, g, s, w, l, nf=1, note=None):
    return mos(PF + '_lvt', 'vdd', name, d, g, s, w, l, nf, note)


def finger(name, d, g='ngate', s='vss', note=None):
    return dev(name, d, g, s, p['wf'], 0.5, 1, note)


o = []
cell = 'vco_tail_probe' if p['probe'] else 'vco_tail'
o.append(f'.subckt {cell} tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd vss')
o.append('* Written by cells/vco_tail.py; change the script, not this file.')

# ENABLE COMPLEMENT
o.append('')
o.append('* ENABLE COMPLEMENT')
o.append(pdev('XIP', 'enb', 'en', 'vdd', 1, 0.15))
o.append(dev('XIN', 'enb', 'en', 'vss', 0.5, 0.15))

# REFERENCE
o.append('')
o.append('* REFERENCE')
o.append('* The blocked iref pin rises to the reference\'s compliance through sleep, and at wake its')
o.append('* charge lands on g, which the diode sinks within a few ns. The level shift is a cascode, not')
o.append('* a resistor, so nothing slows that.')
o.append(dev('XB', 'iref', 'en', 'g', p['wblock'], 0.15, 2, 'iref block, 2 mV at 20 uA'))
o.append(dev('XPATH', 'g', 'en', 'casc', p['wpath'], 0.15, 1, 'diode path, open in sleep'))
for i in range(4):
    o.append(finger(f'XC{i + 1}', 'casc', 'vb', 'ref', 'cascode, ref 0.48 V at tt, the fingers 0.27 V' if i == 0 else None))
for i in range(4):
    o.append(finger(f'XD{i + 1}', 'ref', 'g', 'vss', '5 uA, gm/ID 20' if i == 0 else None))

# KEEPER
o.append('')
o.append('* KEEPER CORE')
o.append('* A beta multiplier in weak inversion, running from power-up in sleep and in use. Its current')
o.append('* goes as Vt ln 8 over the degeneration, so 60% of that is a triode NMOS whose resistance rises')
o.append('* with falling mobility, to hold the current flat from -40 to 85 C.')
o.append(dev('XKN1', 'kn1', 'kn1', 'vss', 8, 4, 1, 'weak inversion at 0.16 uA'))
o.append(dev('XKN2', 'kn2', 'kn1', 'ksrc', 8, 4, 8, '8 units, Vt ln 8 on ksrc'))
segments = 7
for i in range(segments):
    a = 'ksrc' if i == 0 else f'kr{i}'
    b = f'kr{i + 1}' if i < segments - 1 else 'kmid'
    o.append(f"XKR{i + 1} {a} {b} vss sky130_fd_pr__res_high_po_0p35 L={p['rkeep'] / segments:g}"
             + (f" $ {p['rkeep']:g} um in {segments} strips, 175 kohm" if i == 0 else ''))
for i in range(4):
    a = 'kmid' if i == 0 else f'kt{i}'
    b = f'kt{i + 1}' if i < 3 else 'vss'
    o.append(dev(f'XKT{i + 1}', a, 'vdd', b, 1, p['lkeep'], 1, '270 kohm in all at 1.8 V' if i == 0 else None))
o.append(pdev('XKP1', 'kn1', 'kn2', 'vdd', 4, 16, 1, 'long and strongly inverted for matching'))
o.append(pdev('XKP2', 'kn2', 'kn2', 'vdd', 4, 16, 1))
o.append(pdev('XKP3', 'vb', 'kn2', 'vdd', 4, 16, 2, '0.31 uA into the stack'))
o.append('')
o.append('* KEEPER START-UP')
o.append('* With the core off, kn2 sits near vdd and k at 0 V, so XKU1 holds ky low and XKU3 feeds kn1.')
o.append('* Once running, kn2 - k is at most 0.26 V, so XKU1 only leaks and XKU3 is off.')
o.append(dev('XKU1', 'ky', 'kn2', 'k', 0.42, 4))
o.append(pdev('XKU2', 'ky', 'kn2', 'vdd', 0.42, 8))
o.append(pdev('XKU3', 'kn1', 'ky', 'vdd', 0.42, 1, 1, '7 to 16 uA at power-up'))
o.append('')
o.append('* KEEPER STACK')
o.append('* Sixteen tail fingers in series carry I/16 at the diode\'s density, so k sits at the')
o.append('* diode\'s gate voltage. The cascode bias rides on top.')
o.append(dev('XKV', 'vb', 'vb', 'k', p['wvb'], 0.5, p['nvb'], 'vb about 0.55 V above k'))
for i in range(16):
    a = 'k' if i == 0 else f'ks{i}'
    b = f'ks{i + 1}' if i < 15 else 'vss'
    o.append(finger(f'XKS{i + 1:02d}', a, 'k', b))
o.append(dev('XKC', 'vss', 'vb', 'vss', 5, 5, int(p['cvb']), 'vb decoupling, 0.4 pF'))

# VARACTOR BIAS
o.append('')
o.append('* VARACTOR BIAS')
o.append('* A diode fed from the mirror holds the varactor gates near 1.3 V above vss, so the supply')
o.append('* does not move them. At wake the tank common mode falls from its park and drags the gates')
o.append('* down through the coupling MIMs, and the bias must return them within tens of ns: 80 uA.')
o.append('* In sleep the gates wait at vdd, which the fall brings near the bias at tt, and the branch is off.')
for i in range(int(p['nvf'])):
    o.append(finger(f'XVF{i + 1}', 'vfd', note='5 uA' if i == 0 else None))
o.append(dev('XVE', 'vpg', 'en', 'vfd', p['wsw'], 0.15, 1, 'drain switch, as the legs have'))
o.append(pdev('XVP', 'vpg', 'vpg', 'vdd', p['wvp'], 0.5, 2, '10 uA from XVF1-2, mirrored eightfold'))
for i in range(int(p['nvo'])):
    o.append(pdev(f'XVO{i + 1}', 'varbias', 'vpg', 'vdd', p['wvp'], 0.5, 2, '80 uA in all' if i == 0 else None))
o.append(dev('XVD', 'varbias', 'varbias', 'vds', p['wvd'], p['lvd'], 1, 'strongly inverted, so varbias rises with temperature'))
o.append(dev('XVB', 'vds', 'en', 'vss', p['wsw'], 0.15, 2, 'open in sleep'))
o.append(pdev('XVU', 'varbias', 'en', 'vdd', 1, 0.15, 1, 'holds varbias at vdd in sleep'))

# SLEEP SWITCHES
o.append('')
o.append('* SLEEP SWITCHES')
o.append('* In sleep the kept voltage k stands on the diode\'s gate, the finger gates and the restore\'s')
o.append('* mirror, so every node of the wake path starts where the enabled circuit puts it.')
o.append(dev('XGK', 'k', 'enb', 'g', p['wswitch'], 0.15))
o.append(dev('XNK', 'k', 'enb', 'ngate', p['wswitch'], 0.15))
o.append(dev('XMK', 'k', 'enb', 'mn', p['wswitch'], 0.15))

# RESTORE
o.append('')
o.append('* RESTORE')
o.append('* A unity-gain amplifier from the diode\'s gate g to the finger gates ngate. It sources and')
o.append('* sinks up to its tail current, so it pulls ngate either way at the same rate.')
o.append('* Dominant pole at ngate, 1 mS of the pair into the finger gates and, through 2 kohm, the sinks.')
o.append('* The loop has 20 dB at low frequency and crosses unity at 72 MHz with 105 degrees of margin')
o.append('* (restore_step, tt).')
o.append('* Mirror pole at mn, 1.5 mS into about 0.55 pF, near 400 MHz, with its zero at twice that.')
o.append('* The common source is a node of the pair alone, above 2 GHz.')
fb = 'fb' if p['probe'] else 'ngate'
o.append(lvt('XRA', 'mn', 'g', 'cs', p['win'], p['lin'], p['nfin'], 'input, 75 uA a side at tt'))
o.append(lvt('XRB', 'ngate', fb, 'cs', p['win'], p['lin'], p['nfin'], 'feedback input, matched to XRA'))
o.append('* The enable is a T. Its middle is grounded in sleep, so the inner switch sees a negative gate')
o.append('* drive and the pair passes nothing to k. The outer switch has the whole supply across it then,')
o.append('* and at minimum length it leaked 1.4 uA at ff_hot, so it is 0.35 um long.')
o.append(pdev('XRS', 'cx', 'enb', 'pd', 20, p['lrs'], p['nrs'], 'enable, 75 mV at 151 uA'))
o.append(pdev('XRS2', 'cs', 'enb', 'cx', 20, 0.15, 2, '39 mV'))
o.append(dev('XRC', 'cx', 'enb', 'vss', 1, 0.15))
for i in range(int(p['ntail'])):
    o.append(pdev(f'XRT{i + 1}', 'pd', 'pt', 'vdd', p['wtail'], 0.5, 1, '17 uA a finger, 151 uA at tt, 0.54 V across, the edge of saturation' if i == 0 else None))
for i in range(int(p['nmirror'])):
    o.append(finger(f'XRM{i + 1:02d}', 'md', 'mn', 'vss', 'mirror diode, a tail finger, so its gate sits near k' if i == 0 else None))
for i in range(int(p['nmirror'])):
    o.append(finger(f'XRO{i + 1:02d}', 'od', 'mn', 'vss', 'mirror output' if i == 0 else None))
o.append('* The mirror keeps its gates on k in sleep with its drains open, so it carries nothing then.')
o.append(dev('XRD', 'md', 'en', 'mn', p['wmsw'], 0.15, 1, 'closes the diode'))
o.append(dev('XRE', 'od', 'en', 'ngate', p['wmsw'], 0.15, 1, 'matched to XRD, so both drains see the same drop'))
o.append('')
o.append('* RESTORE TAIL BIAS')
o.append('* Sixteen fingers in series at the keeper\'s voltage draw I/16, 0.31 uA, through sixteen PMOS')
o.append('* fingers in series, which set pt for about 17 uA a tail finger. It runs in sleep, so pt is')
o.append('* ready at wake.')
for i in range(16):
    a = 'pt' if i == 0 else f'rp{i}'
    b = f'rp{i + 1}' if i < 15 else 'vdd'
    o.append(pdev(f'XRP{i + 1:02d}', a, 'pt', b, p['wstack'], 0.5, 1, 'diode stack' if i == 0 else None))
for i in range(16):
    a = 'pt' if i == 0 else f'rn{i}'
    b = f'rn{i + 1}' if i < 15 else 'vss'
    o.append(finger(f'XRN{i + 1:02d}', a, 'k', b, 'I/16 from k' if i == 0 else None))
if p['cpt']:
    o.append('* The tail fingers\' gate charge moves as they leave triode at wake, and the stack would take')
    o.append('* a microsecond to restore pt, so a MOS capacitor holds it.')
    o.append(pdev('XPC', 'vdd', 'pt', 'vdd', 10, 10, p['cpt'], '1.7 pF'))
if p['probe']:
    o.append('VPROBE fb ngate dc 0 ac 1 $ loop break for the loop-gain run only; not in the product')

# SINK BIAS
o.append('')
o.append('* SINK BIAS')
o.append('* The buffer and detector sinks, 1.4 pF of gate, hang on ngate through a short poly resistor,')
o.append('* which keeps their pole apart from the loop\'s. The restore takes their enable kick too.')
o.append(f"XRI ngate nbias vss sky130_fd_pr__res_high_po_0p35 L={p['riso']:g} $ {p['riso']:g} kohm")

# ENABLE
o.append('')
o.append('* ENABLE')
o.append(dev('XEN', 'tail', 'en', 'rail', p['wen'], 0.15, p['nfen'], '16 ohm, 8 mV at 0.47 mA'))

# UNITS ALWAYS ON
o.append('')
o.append('* UNITS ALWAYS ON')
for i in range(33):
    o.append(finger(f'XU{i + 1:02d}', 'rail', note='11 units of 15 uA' if i == 0 else None))
for bit in range(4):
    n = 2 ** bit
    o.append('')
    o.append(f'* AMP{bit}, {n} UNIT' + ('S' if n > 1 else ''))
    for j in range(n):
        o.append(dev(f'XS{bit}{chr(97 + j)}', 'rail', f'amp{bit}', f'leg{bit}', p['wsw'], 0.15, 1,
                     '0.3 kohm, 4 mV per unit' if (bit == 0) else None))
    for j in range(3 * n):
        o.append(finger(f'XM{bit}{j + 1:02d}', f'leg{bit}'))

# KEEP-ALIVE
o.append('')
o.append('* KEEP-ALIVE')
o.append(dev('XK', 'tail', 'ngate', 'vss', p['kw'], p['kl'], 1, '0.2 uA at ff_hot, not switched'))

o.append(f'.ends {cell}')
print('\n'.join(o))
