# lvs_report.py: read a KLayout LVS database and say whether layout and schematic match.
#   klayout -zz -rd lvsdb=FILE -rd top=CELL -rd pins="INP INN ..." -r scripts/lvs_report.py
# PASS needs: the schematic read back with its top circuit, all pins and at least one device
# (a netlist KLayout cannot read gives an empty reference and a FAIL, never a silent PASS), and
# every circuit pair of the cross reference in status Match. Lists what does not match.
import sys

import pya

lvs = pya.LayoutVsSchematic()
lvs.read(lvsdb)
ref = lvs.reference
lay = lvs.netlist()
xref = lvs.xref()
want_pins = pins.split()
problems = []


def nm(x):
    # name/expanded_name are methods or properties depending on the KLayout build
    if x is None:
        return '-'
    for a in ('expanded_name', 'name'):
        v = getattr(x, a, None)
        if v is not None:
            return v() if callable(v) else v
    return str(x)


def circuit(nl, name):
    if nl is None:
        return None
    for c in nl.each_circuit():
        if nm(c).upper() == name.upper():
            return c
    return None


rc = circuit(ref, top)
if rc is None:
    problems.append(f'schematic has no circuit {top}')
else:
    nd = sum(1 for _ in rc.each_device())
    rp = [nm(p).upper() for p in rc.each_pin()]
    print(f'schematic {top}: {nd} devices (after simplify), pins {" ".join(rp)}')
    if nd == 0:
        problems.append('schematic top circuit has no devices (netlist not understood?)')
    missing = [p for p in want_pins if p.upper() not in rp]
    if missing:
        problems.append('schematic lacks pins ' + ' '.join(missing))
lc = circuit(lay, top)
if lc is None:
    problems.append(f'layout has no circuit {top}')
else:
    print(f'layout {top}: {sum(1 for _ in lc.each_device())} devices, '
          f'pins {" ".join(nm(p) for p in lc.each_pin())}')
    # every pin of the block is a layout pin of its own name (a missing label leaves the net
    # unnamed; a label on another net joins two names on one pin, e.g. "OUTN,OUTP")
    lp = [nm(p).upper() for p in lc.each_pin()]
    for p in want_pins:
        if p.upper() not in lp:
            problems.append(f'pin {p}: not a layout pin of its own (layout pins: {" ".join(lp)})')

St = pya.NetlistCrossReference
names = {St.Match: 'Match', St.MatchWithWarning: 'MatchWithWarning', St.Mismatch: 'Mismatch',
         St.NoMatch: 'NoMatch', St.Skipped: 'Skipped', St.None_: 'None'}


def pair_problems(kind, pairs):
    """net or pin pairs of one circuit pair that do not match"""
    for pr in pairs:
        if pr.status() not in (St.Match,):
            problems.append(f'  {kind} {nm(pr.first())} / {nm(pr.second())}: '
                            f'{names.get(pr.status(), pr.status())}')


npairs = 0
for cp in xref.each_circuit_pair():
    npairs += 1
    a, b = cp.first(), cp.second()
    st = cp.status()
    label = f'{nm(a)} / {nm(b)}'
    print(f'circuit {label}: {names.get(st, st)}')
    if st != St.Match:
        problems.append(f'circuit {label}: {names.get(st, st)}')
    pair_problems('net', xref.each_net_pair(cp))
    for dp in xref.each_device_pair(cp):
        if dp.status() not in (St.Match,):
            x, y = dp.first(), dp.second()
            def d(dv):
                if dv is None:
                    return '-'
                ps = ' '.join(f'{p.name}={dv.parameter(p.name):.4g}'
                              for p in dv.device_class().parameter_definitions()
                              if p.name in ('W', 'L', 'w', 'l', 'A', 'm', 'Nx', 'we', 'le'))
                return f'{nm(dv)} {nm(dv.device_class())} {ps}'
            problems.append(f'  device {d(x)} / {d(y)}: {names.get(dp.status(), dp.status())}')
    pair_problems('pin', xref.each_pin_pair(cp))
if npairs == 0:
    problems.append('no circuit was compared')
for p in problems:
    print('PROBLEM ' + p)
print('LVSDB ' + ('PASS' if not problems else 'FAIL'))
sys.exit(0 if not problems else 1)
