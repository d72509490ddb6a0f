# RETSA

RETSA is a twelve-phase delay-locked clock generator for the sampling clocks of a twelve-finger time-interleaved ADC (twelve fingers at 166.7 MS/s, 2 GS/s in aggregate). It is designed on SKY130 for 1.8 V ±5 % and -40 to 125 °C, and takes a 125 to 200 MHz reference. A supply-regulated inverter line of twelve stages is locked to one reference period, so adjacent phases are T/12 apart (500 ps at 166.7 MHz). Each phase leaves through an output buffer with a 6-bit switched MOS-capacitor trim, and an XOR-type interval detector with a StrongARM comparator lets the logic set the trims until the twelve intervals are equal.

```
 ref_in ─► refrx ─┬─ ck ───► tspcdiv2 ─► clk_logic ─► logic (rtl/)
                  ├─ refok ─► chargepump preset
                  └─ ckg ──► delayline (vreg) ─ tap0..tap12 ─► levelshift x13 ─┬─► pfd (t0, t12)
                                 ▲ band[2:0]                                   └─► outbuf x12 (trim[5:0]) ─► ph1..ph12 ─► fingers
        pfd ─ up/dn ─► chargepump ─► vctrl ─ loopfilter (MIM 10 pF)
                                       └─► regulator (gain 1.25) ─► vreg ─► delayline
        bias (beta multiplier) ─► chargepump, regulator, skewdet, outbuf trim stage; vtop, vbot
        skewdet (pair select, falling-edge pulse, interleaved integrator) ◄── ph1..ph12
             └─► strongarm (offset trim) ─► logic
```

## Results

The table gives measured figures of the schematic (hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet), of the loop model and of the logic in Icarus, all from the whole CI run of commit @CI@ on a clean clone. The loop bench takes the specification's two-run form: a settling run with the line behavioural, fitted to the transistor line at each corner, locks from about 100 ps over 64 cycles, and ten cycles of the whole IP on transistors, started at its settled point, show twelve phases a period and the correction of a 50 ps reference phase step, which the model's response to the same step is held against. The datasheet in `doc/datasheet.md` has the rest, and `signoff/pending` lists every row not yet met or not built.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
@ROWS@

The skew and power benches, the detector of the revised plan, the logic's flow and the drawn line are not built yet, so their rows stand in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root, install the Python packages first with `python3 -m pip install -r requirements.txt` (numpy, pytest and cocotb; `make plots` also needs matplotlib, and the logic's checks need Icarus, Verilator and Yosys on the PATH). Then:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make lock` | the main job: the loop bench at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`), that is the line fit, the settling run, the model decks and the ten transistor cycles; its last row lines give the verdict of `lock_typical`, `lock_corners`, `static_phase_error` and `model_agreement` at tt | @LOCKTIME@ |
| `make test` | the tests: pytest on the measurement code and the model, the logic's lint (Verilator and Yosys), then `signoff run signoff/retsa.toml` whole | @TESTTIME@ |

`.ci/run` installs what these use and runs `make test`. `make bench BENCH=line CORNER=ss_125C_1v71` runs one bench at one corner while designing, and `make crossings` runs each block's short bench at the crossing corners outside CI (`doc/crossings.md`).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `retsa.sp` is the top-level assembly that the decks include |
| `benches/` | ngspice decks, the finger load, the loop bench's decks and behavioural line, the model bench's decks (`benches/model/`), and the crossing corners' configuration (`crossings.toml`) |
| `rtl/` | the logic in SystemVerilog (register block, sequencer, skew calibration), one module a file |
| `retsa/` | the measurement code (edge times, intervals, phase error, lock judgement), the loop, model and ripple benches' scripts, the loop model, the skew detector model, the lock-time and jitter estimates |
| `tests/` | pytest cases (`tests/cases/` holds their inputs), the logic's reset test (`tests/reset/`), the cocotb logic bench (`tests/logic/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the copy of the locked limits, and the open list |
| `doc/` | datasheet, plan, design review and design notes |
