import sys

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# PAIR CODES
# The measured branch of pair k uses the select lines of k // 4 and k % 4. The ring branch uses the
# counter lines below: with three A states and four window couples, every pair is a reference once in
# 24 windows, and pair 1 is never followed by pair 2, whose pulses would abut.
RING = {0: (0, 0), 1: (0, 2), 2: (0, 1), 3: (0, 3), 4: (1, 0), 5: (1, 1), 6: (1, 2), 7: (1, 3),
        8: (2, 0), 9: (2, 1), 10: (2, 2), 11: (2, 3)}


def number(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")


class Cell:
    def __init__(self, name, ports):
        self.ports = ports
        self.lines = [f".subckt {name} " + " ".join(ports)]
        self.nets = []
        self.count = 0

    def add(self, text=""):
        self.lines.append(text)

    def net(self, *names):
        for name in names:
            if name not in self.nets and name not in self.ports:
                self.nets.append(name)

    def fet(self, name, drain, gate, source, kind, w, l=0.15, note="", m=1, bulk=None):
        model = NFET if kind == "n" else PFET
        bulk = bulk or ("vssa" if kind == "n" else "vdda")
        area = number(w * 0.29)
        perimeter = number(2 * (w + 0.29))
        line = f"x{name} {drain} {gate} {source} {bulk} {model} w={number(w)} l={number(l)} ad={area} as={area} pd={perimeter} ps={perimeter}"
        if m != 1:
            line += f" m={m}"
        if note:
            line += f" ; {note}"
        self.add(line)
        self.net(drain, gate, source)
        self.count += 1

    def inv(self, name, out, inp, wn=0.42, wp=0.84, l=0.15, note=""):
        self.fet(f"n{name}", out, inp, "vssa", "n", wn, l, note)
        self.fet(f"p{name}", out, inp, "vdda", "p", wp, l)

    def nand(self, name, out, ins, wn=0.64, wp=0.64, note=""):
        below = "vssa"
        for i, x in enumerate(reversed(ins)):
            node = out if i == len(ins) - 1 else f"{out}_{i}"
            self.fet(f"n{name}{chr(97 + i)}", node, x, below, "n", wn, note=note if i == 0 else "")
            below = node
        for i, x in enumerate(ins):
            self.fet(f"p{name}{chr(97 + i)}", out, x, "vdda", "p", wp)

    def nor(self, name, out, ins, wn=0.42, wp=0.84, note=""):
        above = "vdda"
        for i, x in enumerate(ins):
            node = out if i == len(ins) - 1 else f"{out}_{i}"
            self.fet(f"p{name}{chr(97 + i)}", node, x, above, "p", wp, note=note if i == 0 else "")
            above = node
        for i, x in enumerate(ins):
            self.fet(f"n{name}{chr(97 + i)}", out, x, "vssa", "n", wn)

    def gate(self, name, a, b, on, onb, note=""):
        self.fet(f"n{name}", a, on, b, "n", 0.42, note=note)
        self.fet(f"p{name}", a, onb, b, "p", 0.42)

    def text(self):
        names = [line.split()[0] for line in self.lines if line.startswith("x")]
        assert len(names) == len(set(names)), sorted(n for n in names if names.count(n) > 1)
        self.add()
        self.add("* WIRE LOADS")
        for name in self.nets:
            if name not in ("vdda", "vssa"):
                self.add(f"cw_{name} {name} vssa 1f")
        self.add(".ends")
        return "\n".join(self.lines) + "\n"


# FLIP-FLOPS
def flop():
    c = Cell("skewdet_flop", ["d", "go", "ck", "q", "qb", "vdda", "vssa"])
    c.add()
    c.add("* TRUE SINGLE-PHASE FLIP-FLOP, Q = D AND GO AT CK RISING")
    c.fet("p1a", "upper", "d", "vdda", "p", 0.42)
    c.fet("p1b", "upper", "go", "vdda", "p", 0.42)
    c.fet("p2", "first", "ck", "upper", "p", 0.42)
    c.fet("n1a", "first", "d", "lower", "n", 0.42)
    c.fet("n1b", "lower", "go", "vssa", "n", 0.42)
    c.fet("p3", "second", "ck", "vdda", "p", 0.42)
    c.fet("n2", "second", "first", "middle", "n", 0.42)
    c.fet("n3", "middle", "ck", "vssa", "n", 0.42)
    c.fet("p4", "qb", "second", "vdda", "p", 0.42)
    c.fet("n4", "qb", "ck", "bottom", "n", 0.42)
    c.fet("n5", "bottom", "second", "vssa", "n", 0.42)
    c.inv("6", "q", "qb")
    return c


def flop_reset():
    c = Cell("skewdet_flopr", ["d", "rstb", "ck", "q", "qb", "vdda", "vssa"])
    c.add()
    c.add("* TRUE SINGLE-PHASE FLIP-FLOP WITH RESET")
    c.add("* Reset clears Q only while ck is high, which is the idle state of its clock.")
    c.fet("p1", "upper", "d", "vdda", "p", 0.42)
    c.fet("p2", "first", "ck", "upper", "p", 0.42)
    c.fet("pr", "first", "rstb", "vdda", "p", 0.42)
    c.fet("n1a", "first", "d", "lower", "n", 0.42)
    c.fet("n1b", "lower", "rstb", "vssa", "n", 0.42)
    c.fet("p3", "second", "ck", "vdda", "p", 0.42)
    c.fet("n2", "second", "first", "middle", "n", 0.42)
    c.fet("n3", "middle", "ck", "vssa", "n", 0.42)
    c.fet("p4", "qb", "second", "vdda", "p", 0.42)
    c.fet("n4", "qb", "ck", "bottom", "n", 0.42)
    c.fet("n5", "bottom", "second", "vssa", "n", 0.42)
    c.inv("6", "q", "qb")
    return c


# DETECTOR
def skewdet(p):
    phases = [f"ph{j}" for j in range(1, 13)]
    c = Cell("skewdet", phases + ["sel0", "sel1", "sel2", "sel3", "zero", "run", "rst", "ibias", "intp", "intn", "vdda", "vssa"])

    c.add()
    c.add("* MATCHED INPUT TAPS")
    c.add("* Each pin drives one tap and one end device, so every pair sees the same loads. Phases 11 and 12 also")
    c.add("* drive the clock taps, which slows their pins for the finger and the detector alike.")
    for j in range(1, 13):
        c.inv(f"tap{j}", f"phb{j}", f"ph{j}", note="matched tap" if j == 1 else "")

    c.add()
    c.add("* WINDOW CLOCK, RISING AT PHASE 12 FALLING")
    c.inv("clock1", "clockb1", "ph12")
    c.inv("clock2", "clock2", "clockb1", wn=0.84, wp=1.68)
    c.inv("clock3", "clock", "clock2", wn=1.68, wp=3.36, note="drives 21 flop gates")

    c.add()
    c.add("* LATCH CLOCK, OPEN WHILE PHASE 11 IS HIGH")
    c.inv("hold1", "holdb", "ph11")
    c.inv("hold2", "hold", "holdb")

    c.add()
    c.add("* RUN RETIMING")
    c.add("xgo run vdda clock go gob vdda vssa skewdet_flop")
    c.net("go", "gob")

    c.add()
    c.add("* WINDOW COUNTER")
    c.add("* Eight-state Johnson counter: windows 1, 2, 5 and 6 are references, so the order runs")
    c.add("* measured, reference, reference, measured, and the leak of each sign cancels to second order.")
    c.add("xj0 johnsonb3 go clock johnson0 johnsonb0 vdda vssa skewdet_flop")
    for i in range(1, 4):
        c.add(f"xj{i} johnson{i - 1} go clock johnson{i} johnsonb{i} vdda vssa skewdet_flop")
    c.net(*[f"johnson{i}" for i in range(4)], *[f"johnsonb{i}" for i in range(4)])
    c.add("* Three-state counter for the group of the reference pair")
    c.add("xa0 group0 go clock group1 groupb1 vdda vssa skewdet_flop")
    c.add("xa1 group1 go clock group2 groupb2 vdda vssa skewdet_flop")
    c.nor("a", "group0", ["group1", "group2"])
    c.net("group1", "group2", "groupb1", "groupb2")

    c.add()
    c.add("* ROLE OF THE WINDOW")
    c.add("* The role is worked out from the next state and registered with it, so the enables follow the window clock")
    c.add("* by one flip-flop and one gate.")
    c.fet("pra", "nextref_0", "johnson1", "vdda", "p", 0.84, note="next reference, j1 xnor j3")
    c.fet("prb", "nextref_0", "johnsonb3", "vdda", "p", 0.84)
    c.fet("prc", "samerole", "johnsonb1", "nextref_0", "p", 0.84)
    c.fet("prd", "samerole", "johnson3", "nextref_0", "p", 0.84)
    c.fet("nra", "samerole", "johnson1", "nextref_1", "n", 0.42)
    c.fet("nrb", "nextref_1", "johnsonb3", "vssa", "n", 0.42)
    c.fet("nrc", "samerole", "johnsonb1", "nextref_2", "n", 0.42)
    c.fet("nrd", "nextref_2", "johnson3", "vssa", "n", 0.42)
    c.fet("pma", "nextmeasure_0", "go", "vdda", "p", 0.84, note="not (go and next reference, or zero)")
    c.fet("pmb", "nextmeasure_0", "samerole", "vdda", "p", 0.84)
    c.fet("pmc", "nextmeasure", "zero", "nextmeasure_0", "p", 0.84)
    c.fet("nma", "nextmeasure", "go", "nextmeasure_1", "n", 0.42)
    c.fet("nmb", "nextmeasure_1", "samerole", "vssa", "n", 0.42)
    c.fet("nmc", "nextmeasure", "zero", "vssa", "n", 0.42)
    c.inv("nextring", "nextring", "nextmeasure")
    c.add("xmeasure nextmeasure run clock measure measure_flop vdda vssa skewdet_flop ; measured pair enabled")
    c.add("xring nextring run clock ring ring_flop vdda vssa skewdet_flop ; ring enabled in references and in zero mode")
    c.inv("measure", "measureb", "measure", wn=0.84, wp=1.68)
    c.inv("ring", "ringb", "ring", wn=0.84, wp=1.68)
    c.net("measure", "measure_flop", "ring", "ring_flop")

    c.add()
    c.add("* MEASURED PAIR LINES")
    c.inv("s0", "selb0", "sel0")
    c.inv("s1", "selb1", "sel1")
    c.nor("h0", "high0", ["sel3", "sel2"], note="codes 12 to 15 unused")
    high = {0: "high0", 1: "sel2", 2: "sel3"}
    for b in range(4):
        literals = ["sel1" if not b & 2 else "selb1", "sel0" if not b & 1 else "selb0"]
        c.nor(f"l{b}", f"low{b}", ["measureb"] + literals, wn=0.84, wp=2.52)

    c.add()
    c.add("* RING LINES")
    group = {0: "group0", 1: "group1", 2: "group2"}
    couple = [("johnson1", "johnson3"), ("johnsonb1", "johnson3"), ("johnsonb1", "johnsonb3"), ("johnson1", "johnsonb3")]
    for b, (x, y) in enumerate(couple):
        c.nor(f"c{b}", f"couple{b}", ["ringb", x, y], wn=0.84, wp=2.52, note="windows 2b and 2b+1" if b == 0 else "")

    c.add()
    c.add("* LATCHED LINES FOR PAIRS 11, 0 AND 1")
    c.add("* Their pulses come around the window clock, so they hold the lines of the window before.")
    held = {"low0": "heldlow0", "low1": "heldlow1", "low3": "heldlow3", "group0": "heldgroup0", "group2": "heldgroup2",
            "couple0": "heldcouple0", "couple2": "heldcouple2", "couple3": "heldcouple3"}
    for i, (line, copy) in enumerate(held.items()):
        c.gate(f"hl{i}", line, copy, "hold", "holdb")

    c.add()
    c.add("* PAIR STACKS")
    c.add("* Pair k pulls the line low from phase k+1 falling to phase k+2 falling. Only the end device touches the")
    c.add("* line, which keeps it light; a pair's inner nodes charge from the line after it has been enabled.")
    for k in range(12):
        a, b = k // 4, k % 4
        ra, rb = RING[k]
        measured = [high[a], f"low{b}"]
        ring = [group[ra], f"couple{rb}"]
        if k in (11, 0, 1):
            measured = [high[a], held[f"low{b}"]]
            ring = [held[group[ra]], held[f"couple{rb}"]]
        start = f"phb{k + 1}"
        end = f"ph{(k + 1) % 12 + 1}"
        c.fet(f"e{k}", "line", end, f"stack{k}", "n", p["stack"], note="ends the pulse" if k == 0 else "")
        c.fet(f"s{k}", f"stack{k}", start, f"foot{k}", "n", p["start"], note="starts the pulse" if k == 0 else "")
        c.fet(f"m{k}a", f"foot{k}", measured[0], f"branchm{k}", "n", p["branch"], note="measured branch" if k == 0 else "")
        c.fet(f"m{k}b", f"branchm{k}", measured[1], "vssa", "n", p["branch"])
        c.fet(f"r{k}a", f"foot{k}", ring[0], f"branchr{k}", "n", p["branch"], note="ring branch" if k == 0 else "")
        c.fet(f"r{k}b", f"branchr{k}", ring[1], "vssa", "n", p["branch"])

    c.add()
    c.add("* PULSE")
    c.add("* The pulse starts one slow gate after the line falls and ends when it rises, for every pair alike,")
    c.add("* which keeps the integrator swing inside the steering devices' saturation.")
    c.fet("pline", "line", "vssa", "vdda", "p", p["pullup"], note="ratioed pull-up")
    c.inv("act", "active", "line", wn=0.42, wp=1.68)
    c.inv("actb", "activeb", "active", wn=0.84, wp=1.68)
    c.inv("slow", "later", "active", wn=0.42, wp=0.42, l=p["slowl"], note="shortens every pulse alike")
    c.nor("pulse", "pulse", ["activeb", "later"], wn=0.84, wp=1.68)
    c.inv("pulseinv", "pulseb", "pulse")

    c.add()
    c.add("* SIGN OF EACH PULSE")
    c.add("* Johnson counter on the pulses themselves, so the sign changes only between pulses.")
    c.inv("rst", "rstb", "rst")
    c.add("xd0 directionb1 rstb pulseb direction0 directionb0 vdda vssa skewdet_flopr")
    c.add("xd1 direction0 rstb pulseb direction1 directionb1 vdda vssa skewdet_flopr")
    c.net("direction0", "directionb0", "direction1", "directionb1")
    c.inv("dirs", "measuring", "direction0", note="static, unlike the flip-flop's own complement")
    c.nand("um", "upmb", ["pulse", "measuring"], wn=0.84, wp=0.84, note="measured sign")
    c.nand("ur", "uprb", ["pulse", "direction0"], wn=0.84, wp=0.84)
    c.inv("um", "upm", "upmb", wn=0.84, wp=1.68)
    c.inv("ur", "upr", "uprb", wn=0.84, wp=1.68)
    c.nand("bz", "busy", ["upmb", "uprb"], wn=0.84, wp=0.84)
    c.inv("id", "idle", "busy", wn=0.84, wp=1.68)

    c.add()
    c.add("* STEERING DRIVERS")
    c.add("* The steering gates swing between the rails and the on levels, so the source and sink nodes")
    c.add("* stay put and share no charge with the integrator.")
    for name, out, inp in (("gpm", "steerpm", "upm"), ("gpr", "steerpr", "upr"), ("gpd", "steerpd", "idle")):
        c.fet(f"n{name}", out, inp, "onp", "n", 0.84, note="fast on" if name == "gpm" else "")
        c.fet(f"p{name}", out, inp, "vdda", "p", 0.84, p["offl"], )
    for name, out, on, off in (("gnm", "steernm", "upm", "upmb"), ("gnr", "steernr", "upr", "uprb"), ("gnd", "steernd", "idle", "busy")):
        c.fet(f"n{name}", out, on, "onn", "n", 1.68, note="fast on" if name == "gnm" else "")
        c.fet(f"p{name}", out, off, "onn", "p", 1.68)
        c.fet(f"o{name}", out, off, "vssa", "n", 0.84, p["offl"])
    c.add()
    c.add("* CURRENTS AND ON LEVELS")
    c.fet("bias", "ibias", "ibias", "vdda", "p", 2, 0.5, note="diode, takes 10 uA")
    c.fet("source", "source", "ibias", "vdda", "p", 2, 0.5, note=f"{p['ratio'] * 10} uA", m=p["ratio"])
    c.fet("copy", "nbias", "ibias", "vdda", "p", 2, 0.5)
    c.fet("nbias", "nbias", "nbias", "vssa", "n", 2, 0.5)
    c.fet("sink", "sink", "nbias", "vssa", "n", 2, 0.5, note="same as source", m=p["ratio"])
    c.fet("copyp", "onp", "ibias", "vdda", "p", 2, 0.5, note="10 uA")
    c.add(f"xonp onp vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l={number(p['onpl'])} ; on level of the source steering")
    c.fet("holdp", "vssa", "onp", "vssa", "n", 10, 10, note="about 0.85 pF")
    c.fet("copyn", "onn", "ibias", "vdda", "p", 2, 0.5, note="10 uA")
    c.fet("onn", "onn", "onn", "vssa", "n", p["onnw"], p["onnl"], note="on level of the sink steering")
    c.fet("holdn", "vssa", "onn", "vssa", "n", 10, 10, note="about 0.85 pF")
    c.add()
    c.add("* STEERING")
    c.fet("spm", "intp", "steerpm", "source", "p", p["steerp"], p["steerl"], note="measured into intp")
    c.fet("spr", "intn", "steerpr", "source", "p", p["steerp"], p["steerl"])
    c.fet("spd", "park", "steerpd", "source", "p", p["steerp"], p["steerl"])
    c.fet("snm", "intn", "steernm", "sink", "n", p["steern"], p["steerl"], note="measured out of intn")
    c.fet("snr", "intp", "steernr", "sink", "n", p["steern"], p["steerl"])
    c.fet("snd", "park", "steernd", "sink", "n", p["steern"], p["steerl"])

    c.add()
    c.add("* PARK LEVEL AND RESET")
    c.fet("parkn", "park", "park", "vssa", "n", p["parkn"], 2, note="self-biased, near mid-supply")
    c.fet("parkp", "park", "park", "vdda", "p", p["parkp"], 0.5)
    c.gate("rp", "intp", "park", "rst", "rstb")
    c.gate("rn", "intn", "park", "rst", "rstb")

    c.add()
    c.add("* INTEGRATING CAPACITORS")
    side = number(p["capside"])
    c.add(f"xcp intp vssa sky130_fd_pr__cap_mim_m3_1 w={side} l={side} ; {p['capnote']}")
    c.add(f"xcn intn vssa sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    return c


# COMPARATOR
def strongarm(p):
    c = Cell("strongarm", ["clk", "inp", "inn", "os0", "os1", "os2", "os3", "os4", "outp", "outn", "vdda", "vssa"])
    c.add()
    c.add("* INPUT PAIR AND TAIL")
    c.fet("tail", "tail", "clk", "vssa", "n", 2)
    c.fet("inp", "dp", "inp", "tail", "n", 2, 0.3)
    c.fet("inn", "dn", "inn", "tail", "n", 2, 0.3)
    c.add()
    c.add("* LATCH")
    c.fet("nlp", "latn", "latp", "dp", "n", 1)
    c.fet("nln", "latp", "latn", "dn", "n", 1)
    c.fet("plp", "latn", "latp", "vdda", "p", 1)
    c.fet("pln", "latp", "latn", "vdda", "p", 1)
    c.add()
    c.add("* PRECHARGE WHILE CLK LOW")
    for name, node in (("rlp", "latn"), ("rln", "latp"), ("rdp", "dp"), ("rdn", "dn")):
        c.fet(name, node, "clk", "vdda", "p", 0.84)
    c.add()
    c.add("* OFFSET TRIM")
    c.add("* A unit is a minimum switch onto its own source junction, about 0.2 fF, binary on dp against 16 fixed units")
    c.add("* on dn, so code 16 is balanced and a higher code moves the trip point towards inp above inn.")
    for i in range(5):
        c.fet(f"trim{i}", "dp", f"os{i}", f"unitp{i}", "n", 0.42, m=2 ** i, note="unit" if i == 0 else "")
    c.fet("trimon", "dn", "vdda", "uniton", "n", 0.42, m=16, note="fixed half scale")
    c.fet("trimoff", "dn", "vssa", "unitoff", "n", 0.42, m=15, note="matches the off junctions")
    c.add()
    c.add("* SR LATCH")
    c.nand("sa", "outp", ["latn", "outn"], wn=0.84, wp=0.84, note="set when latn falls")
    c.nand("sb", "outn", ["latp", "outp"], wn=0.84, wp=0.84)
    return c


DEFAULTS = dict(branch=4.0, stack=2.0, start=3.0, pullup=1.5, parkn=1.0, parkp=7.0, onpl=6.0, slowl=0.8, ratio=16, onnw=0.5, onnl=2.0,
                steerp=10.0, steern=8.0, capside=5.5, capnote="", offl=0.15, steerl=0.15)


def main():
    p = dict(DEFAULTS)
    for argument in sys.argv[1:]:
        key, value = argument.split("=")
        if key == "folder":
            p[key] = value
            continue
        p[key] = type(DEFAULTS[key])(value) if not isinstance(DEFAULTS[key], float) else float(value)
    if not p["capnote"]:
        p["capnote"] = f"{number(2 * p['capside'] ** 2)} fF"
    cells = [skewdet(p), flop(), flop_reset()]
    header = "* repeated lines written by scripts/gen_skewdet.py\n"
    detector = header + "\n".join(cell.text() for cell in cells)
    comparator = header + strongarm(p).text()
    folder = p.get("folder", "circuits")
    open(f"{folder}/skewdet.sp", "w").write(detector)
    open(f"{folder}/strongarm.sp", "w").write(comparator)
    top = "\n".join(cells[0].lines)
    flops = top.count(" skewdet_flop") * cells[1].count + top.count(" skewdet_flopr") * cells[2].count
    total = cells[0].count + flops
    print("skewdet", total, "strongarm", strongarm(p).count, "together", total + strongarm(p).count)


main()
