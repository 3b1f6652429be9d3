#!/usr/bin/env python3
import sys

from writer import Schematic

GENERATOR = 'tools/schematic/switched.py'

# control lines shared by the integrator and the phase generator
CONTROLS = ["p1", "p1b", "p2", "p2b", "ins", "insb", "inx", "inxb", "r1c", "r1cb", "r1h", "r1hb",
            "r1l", "r1lb", "r2c", "r2cb", "r2h", "r2hb", "r2l", "r2lb", "rsw", "rswb"]


def sheet(cell, ports, columns):
    return Schematic(cell, ports, GENERATOR, columns=columns, pitch=(260, 200),
                     reason_offset=(30, 40), reason_size=0.15, ports_at=(-400, 0))


def mos(schematic, model, name, w, l, drain, gate, source, body, reason=None):
    schematic.mos(name, model, w, l, dict(D=drain, G=gate, S=source, B=body), reason)


def unit_cap(schematic, name, top, bottom, reason):
    schematic.mim(name, 5, 5, dict(c0=top, c1=bottom), reason)


# INTEGRATOR
INTEGRATOR_PORTS = [("vdd", "inout"), ("vss", "inout"), ("vinp", "in"), ("vinn", "in"), ("vrefp", "in"),
                    ("vrefn", "in"), ("vcm", "in"), ("vcmi", "in"), ("sump", "inout"), ("sumn", "inout"),
                    ("outp", "inout"), ("outn", "inout")] + [(c, "in") for c in CONTROLS]

# transmission gates: (NMOS W, PMOS W), NMOS L 0.15, PMOS L 0.35
SWITCH_SIZES = {
    "top": (1, 1),
    "bottom": (2, 3),
    "reset": (1, 1.5),
}
NMOS_REASONS = {
    "top": "top plate at VCMI, NMOS conducts, small for low injection",
    "bottom": "bottom plate, RC well under 1 ns at ss_cold",
    "reset": "reset has a whole cycle, small",
}
PMOS_REASONS = {
    "top": "LVT PMOS minimum L 0.35, matches NMOS charge",
    "bottom": "LVT PMOS minimum L 0.35, carries VREFP",
    "reset": "LVT PMOS minimum L 0.35, helps near VCM",
}


def integrator(folder):
    s = sheet("integrator", INTEGRATOR_PORTS, columns=10)
    gates = [0]

    def switch(a, b, on, on_bar, kind):
        gates[0] += 1
        k = gates[0]
        wn, wp = SWITCH_SIZES[kind]
        mos(s, "nfet_01v8_lvt", f"MN{k}", wn, 0.15, a, on, b, "vss", NMOS_REASONS[kind])
        mos(s, "pfet_01v8_lvt", f"MP{k}", wp, 0.35, a, on_bar, b, "vdd", PMOS_REASONS[kind])

    for side in ("p", "n"):
        top, x, summing, vin = f"tp{side}", f"x{side}", f"sum{side}", f"vin{side}"
        reference_high = "vrefp" if side == "p" else "vrefn"
        reference_low = "vrefn" if side == "p" else "vrefp"
        feedback = "outn" if side == "p" else "outp"
        S = side.upper()

        # capacitor array
        for i in (1, 2):
            unit_cap(s, f"CIN{S}{i}", top, f"bin{side}", "input unit, Cin = 2 units")
        for i in (1, 2):
            unit_cap(s, f"CR{S}{i}", top, f"br1{side}", "DAC1 unit, Cr1 = 2 units")
        for i in range(1, 7):
            unit_cap(s, f"CI{S}{i}", summing, feedback, "integrating unit, Ci = 6 units for Cin/Ci = 1/3")
        unit_cap(s, f"CU{S}", x, f"bu{side}", "DAC2 switched unit")
        unit_cap(s, f"CS{S}", top, x, "DAC2 series unit")
        for i in (1, 2):
            unit_cap(s, f"CSH{S}{i}", x, "vcm", "DAC2 shunt unit, sets K near 1/8")

        # switches
        switch(top, "vcmi", "p1", "p1b", "top")
        switch(top, summing, "p2", "p2b", "top")
        switch(x, "vcmi", "p1", "p1b", "top")
        switch(f"bin{side}", vin, "ins", "insb", "bottom")
        switch(f"br1{side}", "vcm", "r1c", "r1cb", "bottom")
        switch(f"br1{side}", reference_high, "r1h", "r1hb", "bottom")
        switch(f"br1{side}", reference_low, "r1l", "r1lb", "bottom")
        switch(f"bu{side}", "vcm", "r2c", "r2cb", "bottom")
        switch(f"bu{side}", reference_high, "r2h", "r2hb", "bottom")
        switch(f"bu{side}", reference_low, "r2l", "r2lb", "bottom")
        switch(summing, "vcmi", "rsw", "rswb", "reset")

        # estimated loads
        s.capacitor(f"CPB{S}1", "4f", dict(p=f"bin{side}", m="vss"),
                    "estimate: two MIM bottom plates to substrate 2.6 fF, wire 1.4 fF")
        s.capacitor(f"CPB{S}2", "4f", dict(p=f"br1{side}", m="vss"),
                    "estimate: two MIM bottom plates to substrate 2.6 fF, wire 1.4 fF")
        s.capacitor(f"CPB{S}3", "2.5f", dict(p=f"bu{side}", m="vss"),
                    "estimate: one MIM bottom plate 1.3 fF, wire 1.2 fF")
        s.capacitor(f"CPX{S}", "5f", dict(p=x, m="vss"),
                    "estimate: Cx without the switch junction, Cs bottom plate 1.3 fF, wire to Cu, Csh and switch 3.7 fF")
        s.capacitor(f"CPT{S}", "5f", dict(p=top, m="vss"),
                    "estimate: top-plate wire over the array and two switches")
        s.capacitor(f"CPS{S}", "8f", dict(p=summing, m="vss"),
                    "estimate: summing-node wire to six Ci tops and the OTA gate")
        s.capacitor(f"CPO{S}", "8f", dict(p=feedback, m="vss"),
                    "estimate: six Ci bottom plates to substrate and output wire")

    # shared switches
    switch("binp", "binn", "inx", "inxb", "bottom")
    switch("outp", "outn", "rsw", "rswb", "reset")

    s.text("Switch-control timing comes from phasegen: top plates switch on p1 and p2, bottom plates on controls built from p1d and p2d.", 0, -300)
    s.text("Junction areas of the switches are in the device models. The capa loads carry the MIM bottom plates and wiring only.", 0, -270)
    s.text("Cx = 5 fF wire and plate + about 1 fF junction of the p1 switch = 6 fF, so K = Cu*Cs/(Cu+Cs+2*Csh+Cx)/Cr1 = 53*53/(212+6)/106 = 0.1216 (0.125 with Cx = 0).", 0, -240)
    s.write(folder)


# PHASE GENERATOR
PHASEGEN_PORTS = [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("d", "in"), ("db", "in"),
                  ("inen", "in"), ("dac1en", "in"), ("dac2en", "in"), ("dac2fix", "in"), ("dac2pol", "in"),
                  ("rst", "in")] + [(c, "out") for c in ["p1", "p1b", "p2", "p2b", "p1d", "p2d"] + CONTROLS[4:]] + [("cclk", "out")]

N, P = "nfet_01v8", "pfet_01v8"
MINIMUM_LENGTH = 0.15

# RC delays: (resistor L, resistor W)
DELAY = (44, 0.35)
GUARD = (140, 0.35)


def phasegen(folder):
    s = sheet("phasegen", PHASEGEN_PORTS, columns=12)
    count = {"n": 0, "p": 0}

    def nmos(d, g, src, w, note=None, l=MINIMUM_LENGTH):
        count["n"] += 1
        mos(s, N, f"MN{count['n']}", w, l, d, g, src, "vss", note)

    def pmos(d, g, src, w, note=None, l=MINIMUM_LENGTH):
        count["p"] += 1
        mos(s, P, f"MP{count['p']}", w, l, d, g, src, "vdd", note)

    def resistor(name, a, b, size, note):
        s.resistor(name, size[1], size[0], dict(P=a, M=b, B="vss"), note)

    def inverter(a, y, wn=0.42, wp=1.0, note="minimum inverter, light load", l=MINIMUM_LENGTH):
        nmos(y, a, "vss", wn, note, l)
        pmos(y, a, "vdd", wp, "PMOS about 2.4x for mobility" if l == MINIMUM_LENGTH else "weak keeper PMOS", l)

    def nor2(a, b, y, wn=0.42, wp=2.0, note="two PMOS in series, doubled"):
        m = f"{y}_m"
        pmos(m, a, "vdd", wp, note)
        pmos(y, b, m, wp, "series PMOS, doubled")
        nmos(y, a, "vss", wn, "parallel NMOS, minimum")
        nmos(y, b, "vss", wn, "parallel NMOS, minimum")

    def nand2(a, b, y, wn=0.84, wp=1.0, note="two NMOS in series, doubled"):
        m = f"{y}_m"
        nmos(y, a, m, wn, note)
        nmos(m, b, "vss", wn, "series NMOS, doubled")
        pmos(y, a, "vdd", wp, "parallel PMOS")
        pmos(y, b, "vdd", wp, "parallel PMOS")

    def nand3(a, b, c, y, wn=1.26, wp=1.0, note="three NMOS in series, tripled"):
        m1, m2 = f"{y}_m1", f"{y}_m2"
        nmos(y, a, m1, wn, note)
        nmos(m1, b, m2, wn, "series NMOS, tripled")
        nmos(m2, c, "vss", wn, "series NMOS, tripled")
        for g in (a, b, c):
            pmos(y, g, "vdd", wp, "parallel PMOS")

    def aoi21(a, b, c, y, wn=0.84, wp=2.0, note="y = !(a&b | c), series pairs doubled"):
        m, q = f"{y}_m", f"{y}_q"
        nmos(y, a, m, wn, note)
        nmos(m, b, "vss", wn, "series NMOS, doubled")
        nmos(y, c, "vss", 0.42, "single NMOS, minimum")
        pmos(q, a, "vdd", wp, "PMOS of a series pair")
        pmos(q, b, "vdd", wp, "PMOS of a series pair")
        pmos(y, c, q, wp, "PMOS of a series pair")

    def aoi22(a, b, c, d, y, wn=0.84, wp=2.0, note="y = !(a&b | c&d), series pairs doubled"):
        m1, m2, q = f"{y}_m1", f"{y}_m2", f"{y}_q"
        nmos(y, a, m1, wn, note)
        nmos(m1, b, "vss", wn, "series NMOS, doubled")
        nmos(y, c, m2, wn, "series NMOS, doubled")
        nmos(m2, d, "vss", wn, "series NMOS, doubled")
        pmos(q, a, "vdd", wp, "PMOS of a series pair")
        pmos(q, b, "vdd", wp, "PMOS of a series pair")
        pmos(y, c, q, wp, "PMOS of a series pair")
        pmos(y, d, q, wp, "PMOS of a series pair")

    def latch(name):
        state, state_bar = f"{name}_l", f"{name}_lb"
        nmos(name, "a3", state, 0.42, "latch pass gate, open while p1 is high")
        pmos(name, "a2", state, 0.84, "pass gate PMOS, 2x")
        inverter(state, state_bar, 0.42, 1.0, "latch inverter, light load")
        inverter(state_bar, state, 0.42, 0.42, "weak keeper, the pass gate overrides it", l=1)
        return state, state_bar

    def driver(a, y, y_bar, wn=1.0, wp=2.5, note="drives both integrator sides and wire"):
        inverter(a, y, wn, wp, note)
        inverter(y, y_bar, wn, wp, "complement, same load")

    # clock input
    inverter("clk", "ckb", 0.42, 1.0, "input buffer")
    inverter("ckb", "ck", 0.42, 1.0, "input buffer")

    # phase p1
    nor2("ckb", "f2", "a1")
    inverter("a1", "a2", 0.84, 2.0, "drives six latch gates and the delay line")
    inverter("a2", "a3", 0.84, 2.0, "drives six latch gates and a NOR")
    inverter("a2", "p1", 2, 5, "p1 drives integrator and CMFB top-plate switches")
    inverter("a3", "p1b", 2, 5, "complement of p1, same load")
    inverter("a2", "cclk", 2, 5, "comparator clock, StrongARM tail and resets")
    resistor("RD1", "a2", "a2r", DELAY, "bottom-plate delay, 0.7 RC about 1.5 ns")
    unit_cap(s, "CD1", "a2r", "vss", "delay capacitor, one unit")
    inverter("a2r", "q1", 0.42, 1.0, "squares the RC edge")
    nor2("a3", "q1", "p1dn")
    inverter("p1dn", "p1d", 1.0, 2.5, "p1d drives the control gates")
    resistor("RG1", "p1dn", "p1dr", GUARD, "non-overlap delay, 3 ns or more at ff_cold")
    unit_cap(s, "CG1", "p1dr", "vss", "delay capacitor, one unit")
    inverter("p1dr", "f1", 0.42, 1.0, "squares the RC edge")

    # phase p2
    nor2("ck", "f1", "b1")
    inverter("b1", "b2", 0.84, 2.0, "matches the p1 side")
    inverter("b2", "b3", 0.84, 2.0, "matches the p1 side")
    inverter("b2", "p2", 2, 5, "p2 drives integrator and CMFB top-plate switches")
    inverter("b3", "p2b", 2, 5, "complement of p2, same load")
    resistor("RD2", "b2", "b2r", DELAY, "bottom-plate delay, 0.7 RC about 1.5 ns")
    unit_cap(s, "CD2", "b2r", "vss", "delay capacitor, one unit")
    inverter("b2r", "q2", 0.42, 1.0, "squares the RC edge")
    nor2("b3", "q2", "p2dn")
    inverter("p2dn", "p2d", 1.0, 2.5, "p2d drives the control gates")
    resistor("RG2", "p2dn", "p2dr", GUARD, "non-overlap delay, 3 ns or more at ff_cold")
    unit_cap(s, "CG2", "p2dr", "vss", "delay capacitor, one unit")
    inverter("p2dr", "f2", 0.42, 1.0, "squares the RC edge")

    # level latches
    inen, inen_bar = latch("inen")
    dac1en, dac1en_bar = latch("dac1en")
    dac2en, dac2en_bar = latch("dac2en")
    fix, fix_bar = latch("dac2fix")
    polarity, polarity_bar = latch("dac2pol")
    reset, reset_bar = latch("rst")

    # switch controls
    aoi21("p2d", inen_bar, "p1d", "insn")
    driver("insn", "ins", "insb")
    nand2("p2d", inen, "inxn")
    driver("inxn", "inx", "inxb")
    aoi21("p2d", dac1en_bar, "p1d", "r1cn")
    driver("r1cn", "r1c", "r1cb")
    nand3("p2d", dac1en, "d", "r1hn")
    driver("r1hn", "r1h", "r1hb")
    nand3("p2d", dac1en, "db", "r1ln")
    driver("r1ln", "r1l", "r1lb")
    aoi22(fix, polarity_bar, fix_bar, "db", "sel", note="sel = dac2fix ? dac2pol : d")
    inverter("sel", "selb", 0.42, 1.0, "feeds one NAND3")
    aoi21("p2d", dac2en_bar, "p1d", "r2cn")
    driver("r2cn", "r2c", "r2cb")
    nand3("p2d", dac2en, "sel", "r2hn")
    driver("r2hn", "r2h", "r2hb")
    nand3("p2d", dac2en, "selb", "r2ln")
    driver("r2ln", "r2l", "r2lb")
    driver(reset_bar, "rsw", "rswb", 1.0, 2.5, "reset switches, held the whole cycle")

    s.text("Each phase falls first, its delayed copy (p1d, p2d) follows through RD and CD, and the other phase waits for RG and CG after that.", 0, -300)
    s.text("Levels pass the latches only while p1 is high, after p2d has fallen, and hold through the next p2.", 0, -270)
    s.write(folder)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    integrator(folder)
    phasegen(folder)
