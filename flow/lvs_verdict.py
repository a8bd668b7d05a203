import argparse
import sys

import klayout.db as db

XREF = db.NetlistCrossReference
GOOD = (XREF.Match, XREF.MatchWithWarning)
STATUS_NAMES = {
    XREF.None_: 'unpaired',
    XREF.Match: 'match',
    XREF.MatchWithWarning: 'match with warning',
    XREF.NoMatch: 'no match',
    XREF.Mismatch: 'mismatch',
    XREF.Skipped: 'skipped',
}
LISTED = 12


def fail(message):
    sys.stderr.write('lvs_verdict: %s\n' % message)
    sys.exit(2)


def status_name(status):
    return STATUS_NAMES.get(status, str(status))


def listing(items):
    shown = ', '.join(items[:LISTED])
    if len(items) > LISTED:
        shown += ' and %d more' % (len(items) - LISTED)
    return shown


def same_name(first, second):
    return first.lower() == second.lower()


def circuit_faults(xref, pair, label):
    counts = {}
    for kind, each in (('pin', xref.each_pin_pair), ('net', xref.each_net_pair),
                       ('device', xref.each_device_pair), ('subcircuit', xref.each_subcircuit_pair)):
        for item in each(pair):
            if item.status() not in GOOD:
                counts[kind] = counts.get(kind, 0) + 1
    details = ', '.join('%d %ss' % (count, kind) if count > 1 else '1 %s' % kind
                        for kind, count in counts.items())
    text = '%s %s' % (label, status_name(pair.status()))
    return '%s (%s unpaired)' % (text, details) if details else text


def compare(xref, top, log):
    faults = []
    top_pair = None
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None:
            faults.append('%s has no counterpart' % (layout or schematic).name)
            continue
        label = '%s/%s' % (layout.name, schematic.name)
        if pair.status() not in GOOD:
            faults.append(circuit_faults(xref, pair, label))
        if same_name(layout.name, top) and same_name(schematic.name, top):
            top_pair = pair
    for entry in log:
        if entry.severity == db.LogEntryData.Error:
            faults.append('extraction: %s' % entry.message)
    if xref.circuit_count() == 0:
        faults.append('no circuit was compared')
    elif top_pair is None:
        faults.append('%s was not compared' % top)
    return faults, top_pair


# The deck's strict port check (flag_missing_ports) logs into the comparer's
# own log, which the Python classes do not expose, so it is repeated here.
# The lvsdb does not keep the schematic's case insensitivity, so names are
# compared without case as the deck compares them.
def port_faults(xref, pair, schematic_top):
    schematic = pair.second() if pair is not None else schematic_top
    faults = []
    pins = list(schematic.each_pin()) if schematic is not None else []
    for pin in pins:
        net = schematic.net_for_pin(pin)
        other = xref.other_net_for(net) if net is not None and pair is not None else None
        if other is None:
            faults.append('%s on no net' % pin.name())
        elif not same_name(other.name or '', pin.name()):
            faults.append('%s on %s' % (pin.name(), other.expanded_name()))
    return faults, len(pins)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('lvsdb')
    parser.add_argument('top')
    args = parser.parse_args()

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(args.lvsdb)
    except RuntimeError as error:
        fail('cannot read %s: %s' % (args.lvsdb, error))
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        fail('%s holds no comparison' % args.lvsdb)

    faults, top_pair = compare(xref, args.top, list(lvs.each_log_entry()))
    schematic_top = next((circuit for circuit in lvs.reference.each_circuit()
                          if same_name(circuit.name, args.top)), None)
    ports, count = port_faults(xref, top_pair, schematic_top)
    if schematic_top is None:
        ports.append('the schematic has no %s' % args.top)
    elif count == 0:
        ports.append('the schematic %s has no pins' % args.top)

    if not faults and not ports:
        print('match: %s and its %d ports' % (args.top, count))
        return 0
    parts = ['netlists differ (%s)' % listing(faults) if faults else 'netlists match']
    if ports:
        parts.append('%d of %d ports misnamed (%s)' % (len(ports), count, listing(ports)) if count
                     else ports[0])
    else:
        parts.append('%d ports named alike' % count)
    print('mismatch: %s' % ', '.join(parts))
    return 1


if __name__ == '__main__':
    sys.exit(main())
