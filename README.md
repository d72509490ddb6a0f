# RETSA

RETSA is a twelve-phase delay-locked clock generator for the sampling clocks of a twelve-finger time-interleaved ADC (twelve fingers at 166.7 MS/s, 2 GS/s in aggregate). It is designed on SKY130 for 1.8 V ±5 % and -40 to 125 °C, and takes a 125 to 200 MHz reference. A supply-regulated inverter line of twelve stages is locked to one reference period, so adjacent phases are T/12 apart (500 ps at 166.7 MHz). Each phase leaves through an output buffer with a 6-bit switched MOS-capacitor trim, and an XOR-type interval detector with a StrongARM comparator lets the logic set the trims until the twelve intervals are equal.

```
 ref_in ─► refrx ─┬─ ck ───► tspcdiv2 ─► clk_logic ─► logic (not built yet)
                  ├─ refok ─► chargepump preset
                  └─ ckg ──► delayline (vreg) ─ tap0..tap12 ─► levelshift x13 ─┬─► pfd (t0, t12)
                                 ▲ band[2:0]                                   └─► outbuf x12 (trim[5:0]) ─► ph1..ph12 ─► fingers
        pfd ─ up/dn ─► chargepump ─► vctrl ─ loopfilter (MIM 5 pF)
                                       └─► regulator (gain 1.25) ─► vreg ─► delayline
        bias (beta multiplier) ─► chargepump, regulator, skewdet, outbuf trim stage; vtop, vbot
        skewdet (pair select, falling-edge pulse, interleaved integrator) ◄── ph1..ph12
             └─► strongarm (offset trim) ─► logic
```

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lock` | the main job: the whole transistor loop locking at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`) |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/retsa.toml` whole |

`.ci/run` installs what these use and runs `make test`. `make bench BENCH=line CORNER=ss_125C_1v71` runs one bench at one corner while designing.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `retsa.sp` is the top-level assembly that the decks include |
| `benches/` | ngspice decks, the finger load and the behavioural loop used before the transistor loop |
| `retsa/` | the measurement code (edge times, intervals, phase error, lock judgement) |
| `tests/` | pytest cases (`tests/cases/` holds their inputs) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the copy of the locked limits, and the open list |
| `doc/` | datasheet, plan, design review and design notes |
