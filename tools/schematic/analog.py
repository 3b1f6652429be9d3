#!/usr/bin/env python3
import sys

from writer import Schematic

GENERATOR = 'tools/schematic/analog.py'

# SIZING TABLE
# widths and lengths in um
SIZES = dict(
    pair_w=96, pair_l=4,
    tail_w=80, tail_l=4,
    source_w=24, source_l=8,
    sink_w=25, sink_l=8,
    common_mode_sink_w=7,
    bias_sink_w=7,
    pmos_cascode_w=8, pmos_cascode_l=1,
    nmos_cascode_w=4, nmos_cascode_l=1,
    bias_resistor_l=55,
    shift_resistor_l=180,
    sense_cap_w=5,
    refresh_cap_w=5,
    switch_nmos_w=0.42,
    switch_pmos_w=0.84,
)

PMOS, NMOS = 'pfet_01v8_lvt', 'nfet_01v8_lvt'
NMOS_REGULAR = 'nfet_01v8'


def ota(folder):
    s = SIZES
    ports = [('vdd', 'inout'), ('vss', 'inout'), ('inp', 'in'), ('inn', 'in'), ('outp', 'out'), ('outn', 'out'),
             ('cmc', 'in'), ('nbias', 'in'), ('ncas', 'in'), ('pbias', 'in'), ('pcas', 'in')]
    sheet = Schematic('ota', ports, GENERATOR)

    # input pair
    sheet.mos('MT', PMOS, s['tail_w'], s['tail_l'], dict(G='pbias', S='vdd', D='tail', B='vdd'),
              'tail 40 uA, short L for headroom at 1.62 V', junction_areas=True)
    sheet.mos('M1', PMOS, s['pair_w'], s['pair_l'], dict(G='inp', S='tail', D='foldn', B='vdd'),
              'input pair, 384 um2 for offset, W/L 24 keeps Vsg low', junction_areas=True)
    sheet.mos('M2', PMOS, s['pair_w'], s['pair_l'], dict(G='inn', S='tail', D='foldp', B='vdd'),
              'input pair, matched to M1', junction_areas=True)

    # folded cascode halves
    for side, fold, out, load in (('N', 'foldn', 'outn', 'loadn'), ('P', 'foldp', 'outp', 'loadp')):
        sheet.mos('MS' + side, NMOS_REGULAR, s['sink_w'], s['sink_l'], dict(G='nbias', S='vss', D=fold, B='vss'),
                  'folding sink 20 uA, long for matching', junction_areas=True)
        sheet.mos('MC' + side, NMOS_REGULAR, s['common_mode_sink_w'], s['sink_l'],
                  dict(G='cmc', S='vss', D=fold, B='vss'),
                  'common-mode sink, one unit at cmref', junction_areas=True)
        sheet.mos('MNC' + side, NMOS, s['nmos_cascode_w'], s['nmos_cascode_l'],
                  dict(G='ncas', S=fold, D=out, B='vss'),
                  'NMOS cascode, one unit', junction_areas=True)
        sheet.mos('MPC' + side, PMOS, s['pmos_cascode_w'], s['pmos_cascode_l'],
                  dict(G='pcas', S=load, D=out, B='vdd'),
                  'PMOS cascode load', junction_areas=True)
        sheet.mos('ML' + side, PMOS, s['source_w'], s['source_l'], dict(G='pbias', S='vdd', D=load, B='vdd'),
                  'load source, one unit, long for matching', junction_areas=True)

    # wire loads
    for name, node, value in (('C1', 'foldn', '10f'), ('C2', 'foldp', '10f'), ('C3', 'outn', '5f'), ('C4', 'outp', '5f')):
        sheet.capacitor(name, value, dict(p=node, m='vss'), 'estimated wire load')

    sheet.write(folder)


def ota_bias(folder):
    s = SIZES
    ports = [('vdd', 'inout'), ('vss', 'inout'), ('vrefp', 'in'), ('vrefn', 'in'), ('nbias', 'out'), ('ncas', 'out'),
             ('pbias', 'out'), ('pcas', 'out'), ('cmref', 'out'), ('vcm', 'out'), ('vcmi', 'out')]
    sheet = Schematic('ota_bias', ports, GENERATOR)

    # beta multiplier
    sheet.mos('MB1', NMOS, 4, 4, dict(G='core', D='core', S='vss', B='vss'),
              'beta multiplier, unit', junction_areas=True)
    sheet.mos('MB2', NMOS, 16, 4, dict(G='core', D='pbias', S='rdeg', B='vss'),
              'beta multiplier, four units', junction_areas=True)
    sheet.resistor('RB', 1, s['bias_resistor_l'], dict(P='rdeg', M='vss', B='vss'),
                   'sets the 6 uA unit with the 4:1 ratio')
    sheet.mos('MP1', PMOS, s['source_w'], s['source_l'], dict(G='pbias', S='vdd', D='core', B='vdd'),
              'mirror, OTA source unit', junction_areas=True)
    sheet.mos('MP2', PMOS, s['source_w'], s['source_l'], dict(G='pbias', S='vdd', D='pbias', B='vdd'),
              'pbias diode, OTA source unit', junction_areas=True)

    # start-up
    sheet.mos('MS1', PMOS, 0.42, 20, dict(G='vss', S='vdd', D='kick', B='vdd'),
              'weak pull-up, well under 1 uA', junction_areas=True)
    sheet.mos('MS2', NMOS, 2, 1, dict(G='core', D='kick', S='vss', B='vss'),
              'senses the running core', junction_areas=True)
    sheet.mos('MS3', NMOS, 1, 1, dict(G='kick', D='pbias', S='vss', B='vss'),
              'pulls pbias down until the core runs', junction_areas=True)

    # nbias and cmref
    sheet.mos('MP3', PMOS, s['source_w'], s['source_l'], dict(G='pbias', S='vdd', D='nbias', B='vdd'),
              'unit current', junction_areas=True)
    sheet.mos('MN3', NMOS_REGULAR, s['bias_sink_w'], s['sink_l'], dict(G='nbias', D='nbias', S='vss', B='vss'),
              'unit diode, the folding sink is 3.6 units', junction_areas=True)
    sheet.mos('MP4', PMOS, s['source_w'], s['source_l'], dict(G='pbias', S='vdd', D='cmref', B='vdd'),
              'unit current', junction_areas=True)
    sheet.mos('MN4', NMOS_REGULAR, s['common_mode_sink_w'], s['sink_l'], dict(G='cmref', D='cmref', S='vss', B='vss'),
              'copy of the common-mode sink', junction_areas=True)

    # cascode gates
    sheet.mos('MP5', PMOS, s['source_w'], s['source_l'], dict(G='pbias', S='vdd', D='ncas', B='vdd'),
              'unit current', junction_areas=True)
    sheet.mos('MN5', NMOS, s['nmos_cascode_w'], s['nmos_cascode_l'], dict(G='ncas', D='ncas', S='nshift', B='vss'),
              'replica of the OTA NMOS cascode', junction_areas=True)
    sheet.resistor('RN', 1, s['shift_resistor_l'], dict(P='nshift', M='vss', B='vss'),
                   'sink headroom, tracks RB')
    sheet.mos('MN6', NMOS_REGULAR, s['bias_sink_w'], s['sink_l'], dict(G='nbias', D='pcas', S='vss', B='vss'),
              'unit current', junction_areas=True)
    sheet.mos('MP6', PMOS, s['pmos_cascode_w'], s['pmos_cascode_l'], dict(G='pcas', D='pcas', S='pshift', B='vdd'),
              'replica of the OTA PMOS cascode', junction_areas=True)
    sheet.resistor('RP', 1, s['shift_resistor_l'], dict(P='vdd', M='pshift', B='vss'),
                   'source headroom, tracks RB')

    # tap string
    chain = ['vrefp', 'a1', 'a2', 'a3', 'vcm', 'b1', 'b2', 'vcmi', 'vrefn']
    for index in range(8):
        sheet.resistor('RT%d' % (index + 1), 1, 25, dict(P=chain[index], M=chain[index + 1], B='vss'),
                       'tap string unit')
    sheet.mim('CVCM', 30, 30, dict(c0='vcm', c1='vss'), 'holds VCM against the DAC bottom-plate charge')
    sheet.mim('CVCMI', 30, 30, dict(c0='vcmi', c1='vss'), 'holds VCMI against the top-plate charge')

    # wire loads
    for name, node, value in (('C1', 'vcm', '20f'), ('C2', 'vcmi', '20f')):
        sheet.capacitor(name, value, dict(p=node, m='vss'), 'estimated wire load')

    sheet.write(folder)


def transmission_gate(sheet, name, a, b, on, on_bar, reason):
    sheet.mos(name + 'N', NMOS, SIZES['switch_nmos_w'], 0.15, dict(G=on, D=a, S=b, B='vss'),
              reason, junction_areas=True)
    sheet.mos(name + 'P', PMOS, SIZES['switch_pmos_w'], 0.35, dict(G=on_bar, D=a, S=b, B='vdd'),
              '', junction_areas=True)


def cmfb(folder):
    s = SIZES
    ports = [('vdd', 'inout'), ('vss', 'inout'), ('outp', 'in'), ('outn', 'in'), ('cmc', 'out'), ('vcm', 'in'),
             ('cmref', 'in'), ('p1', 'in'), ('p1b', 'in'), ('p2', 'in'), ('p2b', 'in')]
    sheet = Schematic('cmfb', ports, GENERATOR)

    # switched-capacitor halves
    for side, out in (('P', 'outp'), ('N', 'outn')):
        top, bottom = 'top' + side.lower(), 'bot' + side.lower()
        sheet.mim('CC' + side, s['sense_cap_w'], s['sense_cap_w'], dict(c0=out, c1='cmc'), 'sense cap, one unit')
        sheet.mim('CS' + side, s['refresh_cap_w'], s['refresh_cap_w'], dict(c0=top, c1=bottom), 'refresh cap')
        transmission_gate(sheet, 'ST1' + side, top, 'vcm', 'p1', 'p1b', 'LVT gate, passes VCM')
        transmission_gate(sheet, 'SB1' + side, bottom, 'cmref', 'p1', 'p1b', 'LVT gate')
        transmission_gate(sheet, 'ST2' + side, top, out, 'p2', 'p2b', 'LVT gate')
        transmission_gate(sheet, 'SB2' + side, bottom, 'cmc', 'p2', 'p2b', 'LVT gate')

    # wire loads
    sheet.capacitor('C1', '5f', dict(p='cmc', m='vss'), 'estimated wire load')

    sheet.write(folder)


if __name__ == '__main__':
    folder = sys.argv[1] if len(sys.argv) > 1 else 'xschem'
    ota(folder)
    ota_bias(folder)
    cmfb(folder)
