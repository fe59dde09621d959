#!/usr/bin/env python3
"""Write a flat gate-level netlist on sky130_fd_sc_hd as a SPICE subcircuit."""

import re
import sys

SUPPLY = {'VPWR': 'VDD', 'VPB': 'VDD', 'VGND': 'VSS', 'VNB': 'VSS'}
CONSTANT = {'0': 'VSS', '1': 'VDD'}


def fail(message):
    sys.exit('verilog_to_spice: ' + message)


def net_name(token):
    token = token.strip()
    constant = re.fullmatch(r"1'[bh]([01])", token)
    if constant:
        return CONSTANT[constant.group(1)]
    token = token.lstrip('\\').strip()
    bit = re.fullmatch(r'([A-Za-z_]\w*)\[(\d+)\]', token)
    if bit:
        return bit.group(1) + bit.group(2)
    if re.fullmatch(r'[A-Za-z_]\w*', token):
        return token
    fail('cannot map net %r' % token)


def read_cells(path):
    text = open(path).read().replace('\n+', ' ')
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == '.subckt':
            cells[fields[1]] = fields[2:]
    return cells


def main():
    if len(sys.argv) != 3:
        fail('usage: verilog_to_spice.py NETLIST.v CELLS.spice')
    verilog, library = sys.argv[1:]
    cells = read_cells(library)
    text = re.sub(r'/\*.*?\*/', '', open(verilog).read(), flags=re.S)
    text = re.sub(r'//.*', '', text)

    modules = re.findall(r'\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule', text, re.S)
    if len(modules) != 1:
        fail('expected one flat module, found %d' % len(modules))
    name, header, body = modules[0]
    ports = [net_name(port) for port in header.split(',')]

    # aliases from assign statements
    alias = {}
    instances = []
    for statement in body.split(';'):
        statement = statement.strip()
        if not statement or re.match(r'(input|output|inout|wire)\b', statement):
            continue
        assign = re.fullmatch(r'assign\s+(\S+)\s*=\s*(\S+)', statement)
        if assign:
            alias[net_name(assign.group(1))] = net_name(assign.group(2))
            continue
        instance = re.fullmatch(r'(\w+)\s+(\\\S+|\w+)\s*\((.*)\)', statement, re.S)
        if not instance:
            fail('cannot map statement %r' % statement[:80])
        instances.append(instance.groups())

    def resolve(net):
        seen = set()
        while net in alias:
            if net in seen:
                fail('assign loop at %s' % net)
            seen.add(net)
            net = alias[net]
        return net

    # a port tied to a rail or to another port needs a device, which we do not invent
    for port in ports:
        if port in alias and resolve(port) in ports + ['VDD', 'VSS']:
            fail('port %s is assigned from %s' % (port, resolve(port)))
    targets = [resolve(port) for port in ports if port in alias]
    if len(targets) != len(set(targets)):
        fail('two ports are assigned from one net')

    # a port that is only an alias takes over its driver's net
    rename = {resolve(port): port for port in ports if port in alias}

    def final(net):
        net = resolve(net)
        return rename.get(net, net)

    lines = ['.subckt %s VDD VSS %s' % (name, ' '.join(ports))]
    for cell, label, connections in instances:
        if cell not in cells:
            fail('unknown cell %s' % cell)
        pins = dict(re.findall(r'\.(\w+)\s*\(\s*([^()]*?)\s*\)', connections))
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                nodes.append(final(net_name(pins[pin])))
            else:
                fail('pin %s of %s %s is not connected' % (pin, cell, label))
        extra = set(pins) - set(cells[cell])
        if extra:
            fail('%s %s has no pin %s' % (cell, label, ', '.join(sorted(extra))))
        instance_name = 'X' + re.sub(r'\W', '_', label.lstrip('\\'))
        lines.append('%s %s %s' % (instance_name, ' '.join(nodes), cell))
    lines.append('.ends %s' % name)
    print('\n'.join(lines))


main()
