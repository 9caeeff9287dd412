import json
import re
import sys

SUPPLY = {'VPWR': 'VDD', 'VPB': 'VDD', 'VGND': 'VSS', 'VNB': 'VSS'}
CONSTANT = {'0': 'VSS', '1': 'VDD'}
TOP_PORTS = ['clk', 'gclk', 'pd', 'bias_en', 'run', 'rst', 'valid']


class MapError(Exception):
    pass


def kit_ports(path):
    text = open(path).read().replace('\n+', ' ')
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == '.subckt':
            ports[fields[1]] = fields[2:]
    return ports


def convert(netlist, kit, top='tabis_seq'):
    module = netlist['modules'].get(top)
    if module is None:
        raise MapError('no module %s in the netlist' % top)

    # PORTS
    names = {}
    if sorted(module['ports']) != sorted(TOP_PORTS):
        raise MapError('ports %s differ from %s' % (sorted(module['ports']), TOP_PORTS))
    for port in TOP_PORTS:
        bits = module['ports'][port]['bits']
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise MapError('port %s is not one plain bit' % port)
        if bits[0] in names:
            raise MapError('ports %s and %s share a net' % (names[bits[0]], port.upper()))
        names[bits[0]] = port.upper()

    def net(bit):
        if isinstance(bit, str):
            if bit in CONSTANT:
                return CONSTANT[bit]
            raise MapError('undefined bit %r' % bit)
        return names.get(bit, 'n%d' % bit)

    # CELLS
    lines = []
    driven = {b for p in TOP_PORTS if module['ports'][p]['direction'] == 'input' for b in module['ports'][p]['bits']}
    used = set()
    for index, (name, cell) in enumerate(module['cells'].items()):
        kind = cell['type']
        if not kind.startswith('sky130_fd_sc_hd__') or kind not in kit:
            raise MapError('cell %s of type %s is not a kit cell' % (name, kind))
        connections = cell['connections']
        directions = cell.get('port_directions', {})
        for pin in connections:
            if pin not in kit[kind] or pin in SUPPLY:
                raise MapError('pin %s of %s has no place in the kit subcircuit' % (pin, kind))
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) != 1:
                raise MapError('pin %s of %s is not connected to one bit' % (pin, name))
            if pin not in directions:
                raise MapError('pin %s of %s has no direction' % (pin, name))
            if directions[pin] == 'output':
                if bits[0] in driven:
                    raise MapError('net of %s.%s has two drivers' % (name, pin))
                driven.add(bits[0])
            else:
                used.add(bits[0])
            nodes.append(net(bits[0]))
        lines.append('x%d %s %s' % (index + 1, ' '.join(nodes), kind))

    for port in TOP_PORTS:
        if module['ports'][port]['direction'] == 'output':
            used.add(module['ports'][port]['bits'][0])
    floating = [b for b in used if isinstance(b, int) and b not in driven]
    if floating:
        raise MapError('nets without a driver: %s' % ', '.join(net(b) for b in sorted(floating)))

    head = '.subckt %s VDD VSS %s' % (top, ' '.join(p.upper() for p in TOP_PORTS))
    return '\n'.join([head] + lines + ['.ends', ''])


def main(argv):
    if len(argv) != 4:
        print('usage: json2spice.py NETLIST.json KIT.spice OUT.spice', file=sys.stderr)
        return 2
    try:
        text = convert(json.load(open(argv[1])), kit_ports(argv[2]))
    except (MapError, OSError, ValueError, KeyError) as error:
        print('json2spice: %s' % error, file=sys.stderr)
        return 1
    with open(argv[3], 'w') as out:
        out.write(text)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
