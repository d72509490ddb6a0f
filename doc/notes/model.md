# Loop model

The loop model is a sampled model of the DLL that takes one step per reference cycle (`retsa/model.py`). Its parameters come from the blocks' schematics at one corner, measured by the `model` bench (`retsa/model_bench.py` with the decks in `benches/model/`), which then gives the loop bandwidth and phase margin at each reference frequency in the band that the sequencer would choose there.

## Equations

The PFD compares tap12 of edge n − 1 with tap0 of edge n, and e[n] is that difference, positive when the line is slow. Each cycle the model applies three relations:

- The PFD and pump move vctrl by Δv[n] = I·e[n]/C, at a delay τ after edge n leaves tap0. I is the pump's charge per unit of phase error and C the capacitance of the control node.
- The regulator follows vctrl through H(s) = k·Π(1 − s/z)/Π(1 − s/p), whose unit step response is h(t) = 1 + Σ rᵢ·exp(pᵢt).
- Edge n spends one period in the locked span, and its delay moves by −D·s times the mean of Δvreg over that period, with D = T at lock.

A step of vctrl therefore reaches edge n by c₁ = (1/T)∫₀^(T−τ) h(t) dt and the edge m − 1 cycles later by cₘ = 1 + Σ γᵢλᵢ^(m−1), with λᵢ = exp(pᵢT) and γᵢ = rᵢ(λᵢ − 1)exp(−pᵢτ)/(pᵢT). With G = I·k·s·T/C and e₀ the open-loop error of every edge (for example from a preset vctrl),

    e[n+1] = e₀ − G·Σⱼ c(n−j+1)·e[j]
    L(z)   = G·(c₁/z + 1/(z(z − 1)) + Σ γᵢλᵢ/(z(z − λᵢ)))

With an ideal regulator and τ = 0 this is L(z) = G/(z − 1), the one-cycle sampling delay of the plan. `simulate` steps e, vctrl and the regulator's modes cycle by cycle, and the pytest cases check it against the recursion above built from a step response integrated numerically. The bandwidth is the −3 dB frequency of L/(1 + L) on the unit circle, the transfer from a disturbance of the line delay to its correction. The phase margin is 180° plus the phase of L where |L| first falls to 1, with the phase taken as −90° at DC. The loop is stable when every root of z(z − 1)Π(z − λᵢ)(1 + L(z)) lies inside the unit circle. An unstable point reports half the reference frequency as its bandwidth, so that it fails the bandwidth row, and `unstable_points` counts it.

## Parameters

| Parameter | Deck and analysis | How it is read |
|---|---|---|
| Line delay D and gain s, per band | `line.sp`, transients of bias block, regulator, line and the thirteen tap level shifters with their buffer loads | One falling edge enters the quiet line, as in a band-search trial, and the run stops when tap12's shifter falls. D is t0 to t12 at the shifter outputs. vctrl is the corner's own vtop, vbot or their middle, from the bias block. ln D is a parabola in vreg (the mean over the edge's passage) through the three levels, and s is its slope where D = T. |
| Line load | the same transients | Charge drawn from vreg while the edge crosses the twelve stages, scaled by 16/12 and two edges a period, gives the line's average current at lock and its slope against vreg. |
| Shifter delay | the same transients | tap0 at half vreg to t0 at half the supply. |
| Pump current per code | `pump.sp`, `.op` | Up and down, each less the idle current, at the middle of the lock points' vctrl, with the pump biased by the bias block. Mean of up and down. |
| C | `pump.sp`, `.ac` | Imaginary part of the admittance of vctrl at 3 MHz, with filter, pump, regulator input and wire. The filter alone is printed too (`filter_pf`). |
| I and the PFD delay | `pfd.sp`, transients of bias block, PFD and pump | t12 falls 25 ps late in one cycle and 25 ps early in the next. The difference of the two pulses' current gives the charge per unit of error and its centroid after the t0 edge. Codes 0 and 7, linear in the pump's DC current for the other codes. |
| k, poles and zeros | `regulator.sp`, `.ac` | Regulator with its bias block, loaded at each lock point by the line's average current and conductance, fitted by Sanathanan-Koerner iteration with the fewest poles (one zero fewer) that reach 1 % of the DC gain. |

τ is the shifter delay plus the PFD delay. I is the pump's DC current times the measured ratio (`pfd_gain_code0`, `pfd_gain_code7`).

## Band choice and points

The bench uses the plan's rule. The search finds b*, the slowest band whose shortest delay (the first edge at vtop) is below T. The loop locks in b* − 1 where that band's longest delay (at vbot) reaches T, in b* where it does not, and in band 0 where b* is band 0. The line deck measures vtop in every band from band 7 down to one band faster than b* at 5 ns, and the middle and vbot levels only in the bands that the rule can lock in over 5 to 8 ns with 1 % margin. That keeps the line to 13 transients at tt, 18 at ss and 6 at ff.

The points are 125, 142.9, 166.7, 181.8 and 200 MHz, and a period 0.5 % either side of each band-choice boundary (a band's shortest delay) that lies in the range, labelled `b5_below` and `b5_above` for the boundary where b* becomes band 5.

## Pump code table

The first table used code 0 (50 µA at tt) in every band, the smallest current, and still left the loop at 8.27 MHz at tt and 13.41 MHz at ff (results below). The loop filter is now 10 pF (eight MIM units of 25 um by 25 um), which halves the loop gain, and each band has its own code:

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Code | 3 | 2 | 2 | 2 | 2 | 2 | 1 | 0 |

`python3 -m retsa.model_bench --choose-codes` takes the `model_points.csv` of several runs and picks for each band the code whose worst bandwidth over their points lies nearest 5 MHz on a log scale. A point where the regulator is out of regulation is left out of that choice, because no code mends it and the bench counts it apart. The table above is its choice over the three corners' runs with the 10 pF filter (development runs of the model bench at commit 360b96a). The same table is `PUMP_CODES` in `retsa/model_bench.py`, the reset list `PUMP_CODE_RESET` in `rtl/retsa_pkg.sv`, and the code that the loop bench gives its preset band, and the logic bench reads the reset values against `PUMP_CODES`. The bench prints the table as `icp_code_band0` to `icp_code_band7`, and `best_code_bandN` for the bands in use at its corner.

With the new filter and table the model gives, at schematic block parameters (`signoff sim signoff/retsa.toml model --corner C`, commits c500351 and 2d5afad):

| Point | tt band, code, bw (MHz), margin (°) | ss band, code, bw, margin | ff band, code, bw, margin |
|---|---|---|---|
| 125 MHz | 6, 1, 4.41, 82.2 | 4, 2, 4.59, 81.5 | 7, 0, 4.94, 81.8 |
| 142.9 MHz | 6, 1, 3.77, 83.5 | 3, 2, 4.26, 82.6 | 6, 1, 6.33, 80.7 |
| 166.7 MHz | 4, 2, 4.93, 82.6 | 1, 2, 4.61, 82.6 | 6, 1, 5.42, 82.1 |
| 181.8 MHz | 3, 2, 4.92, 82.9 | 0, 3, 5.64, 81.2 | 6, 1, 5.01, 81.6 |
| 200 MHz | 3, 2, 4.40, 83.4 | 0, 3, 4.98, 82.8 | 6, 1, 0.82, 71.2 (regulator out of regulation) |
| `bw_min_mhz`, `bw_max_mhz` | 3.58, 4.95 | 4.18, 5.68 | 0.82, 6.33 |
| C, filter alone (pF) | 10.21, 10.12 | 11.47, 11.37 | 9.03, 8.94 |

Both bandwidth rows are met at tt and ss, and the high one at ff. The low one misses at ff and 200 MHz only, where band 6 draws more than the regulator's source leaves (below), so that point waits for the regulator's revision. A lower loop gain needs more cycles to settle, so the loop bench's settling run now takes 64 cycles (loop notes).

## Results

The figures in this section are from the first table, before the filter grew: the model with parameters from the schematic blocks, bench `model`, `signoff sim signoff/retsa.toml model --corner C` at commit 34319ed, the 5 pF filter and code 0 in every band.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `bw_min_mhz` (row at least 3) | 6.32 | 5.93 | 1.33 |
| `bw_max_mhz` (row at most 8) | 8.27 | 7.45 | 13.41 |
| `pm_min_deg` | 77.3 | 77.7 | 62.9 |
| `unstable_points`, `dropout_points` | 0, 0 | 0, 0 | 0, 1 |
| vtop, vbot (V) | 1.077, 0.838 | 1.023, 0.796 | 1.131, 0.880 |
| C, filter alone (pF) | 5.15, 5.06 | 5.78, 5.68 | 4.56, 4.47 |
| Pump current, code 0 and code 4 (µA) | 50.5, 100.9 | 56.6, 113.1 | 49.9, 99.7 |
| Charge per unit of error over DC current, code 0 and 7 | 1.65, 1.64 | 1.62, 1.59 | 1.83, 1.79 |
| PFD delay, code 0 and 7 (ps) | 408, 352 | 467, 423 | 339, 288 |
| τ at the points (ps) | 855 to 941 | 1067 to 1154 | 688 to 786 |
| s at the points (1/V) | 1.60 to 1.92 | 1.61 to 1.85 | 1.54 to 2.15 |
| k at the points | 1.193 to 1.198 | 1.162 to 1.191 | 0.192 to 1.202 |
| Regulator poles (MHz) | −19 to −30 ± 25 to 30j, −123 to −146 | −30 to −34 ± 20 to 22j, −93 to −114 | −15 to −33 ± 25 to 40j, −150 to −188 (out of regulation: −1.6, −80) |
| Regulator zeros (MHz) | −27, +1100 to +1400 | −21, +1200 to +1500 | −35 to −36, +1300 to +1700 (out of regulation: −28) |
| Largest fit error (% of k) | 0.63 | 0.72 | 0.58 |

The whole CI run of commit 6faf518 gave the same bandwidths, margins and dropout counts at every corner.

| Point | tt band, bw (MHz), margin (°) | ss band, bw, margin | ff band, bw, margin |
|---|---|---|---|
| 125 MHz | 6, 8.27, 77.3 | 4, 6.78, 78.4 | 7, 13.41, 73.3 |
| 142.9 MHz | 6, 6.84, 79.3 | 3, 6.19, 79.9 | 6, 12.80, 74.7 |
| 166.7 MHz | 4, 7.15, 79.9 | 1, 6.72, 79.9 | 6, 10.64, 76.9 |
| 181.8 MHz | 3, 7.12, 80.4 | 0, 6.80, 79.8 | 6, 10.76, 75.8 |
| 200 MHz | 3, 6.33, 81.0 | 0, 5.93, 81.6 | 6, 1.33, 62.9 (regulator out of regulation) |
| Just below a boundary | 7.11 to 7.20 (bands 3 to 5) | 6.86 to 7.45 (bands 0 to 3) | no boundary in the range |
| Just above a boundary | 6.32 to 6.47 (bands 4 to 6) | 5.99 to 6.59 (bands 1 to 4) | |

The bandwidth row of 8 MHz is missed at tt (8.27 MHz at 125 MHz) and at ff (10.6 to 13.4 MHz), and the 3 MHz row at ff (1.33 MHz at 200 MHz). The pump codes alone cannot bring these back, because code 0 is already the smallest current. These are the causes:

- The PFD and pump deliver 1.6 to 1.8 times their DC current per unit of phase error near zero error, so the loop gain is that much above Icp·k·s·T/C. At tt the ratio is 1.65 from the ±25 ps pulses, 1.50 from ±10 ps and 1.37 from ±80 ps (`pfd.sp` at code 4, scratch runs), so it falls with the error, while the row is a small-signal figure. With s at 1.5 to 2.2 /V instead of the plan's 1 to 1.5 /V, even code 0 gives G = 0.15 to 0.41.
- The regulator peaks by up to 30 % near 30 MHz, where its lag zero lies below its complex poles. At 166.7 MHz that adds 10 % to the bandwidth at tt and 20 % at ff (7.15 against 6.48 MHz and 10.64 against 8.87 MHz with an ideal regulator of the same gain, model, from the runs above).
- At ff and 200 MHz, band 6 draws 760 µA from vreg (755 µA in a 70 ns transient of regulator and line at 200 MHz, vctrl 1.047 V, scratch run), and the regulator's source cannot supply that with its amplifier's current. vreg stays near 1.287 V instead of 1.309 V, so the regulator has left regulation (k = 0.19 at the lock point), and the line cannot reach 5 ns in band 6 at all. `dropout_points` counts such points (vreg more than 10 mV short at the lock vctrl and load).

In the model a pump current of 30 to 35 µA (×0.3 to ×0.35 of 100 µA, where code 0 is ×0.5) would hold every point between 3.3 and 7.7 MHz at the three corners, except the one where the regulator leaves regulation. The same follows from a filter about 1.5 times larger with today's codes.

## Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the bench estimates the added random jitter at phase 12 from simulated impulse sensitivities and device noise (`retsa/jitter.py`, decks `noise_kicks.sp`, `noise_devices.sp` and `noise_pump.sp`). It is an estimate, not a noise simulation, and every jitter figure that the bench prints or that these notes quote is such an estimate. It is made at the corner's 166.7 MHz lock point (band, vctrl, pump code and loop parameters of point `166p7`), on schematic blocks.

The path is the reference receiver's gated path on vreg (quiet_refb, quiet_reft, ckgb, ckg), the two input dummy stages, the twelve locked stages, the tap12 level shifter (inb, inbuf, left, right, t12) and the phase-12 buffer at midcode (ramp, drive1, drive2, ph12) into its finger. Each stage has two switching nodes, its mid node and its tap. The receiver's nodes are listed once, in `RECEIVER_PATH`, and the kick deck's probes and the noise deck's copies are written from that list by the driver.

We take four runs:

- A quiet transient of receiver, bias block, regulator, line with its thirteen tap shifters, and the phase-12 buffer into its finger, at the lock point's vctrl and band, with the reference through 50 Ω and 200 ps edges. It gives every node's crossing of the locked (falling at tap0) edge in five periods, its 20 to 80 % transition time t_r, and the node voltages at each crossing.
- The same transient with 35 charge kicks, triangular current pulses of 8 ps into one node each. Seven slots share every period, each with its own window of the path: receiver (ref_in to tap1), four line stages (stages 2, 5, 8 and 11, each read across two stages), shifter (tap12 to t12) and buffer (t12 to ph12). A slot kicks one of its nodes per period, so that no window sees another slot's kick. The sensitivity of a kick is Γ = (window delay kicked − window delay quiet)/q, and its time is taken from the node's crossing moved by the shift of the window's start.
- A `.noise` run with one copy of a block per node. Every other switching node of the copy is held by a source at the voltage that it has in the quiet run when the node crosses mid-swing, and the node itself is held at mid-swing through a 0 V source whose current is the node's noise current, swept from 10 kHz to 1 GHz. The same deck gives the regulator's output noise at vreg from 1 kHz to 10 GHz, with its bias block (and so `ib_reg`) and the line as its average load at the lock point.
- A pump run at the lock band's code and vctrl. A transient of PFD and pump with t0 and t12 falling together gives the on-time of up and dn at lock (their mean width after the third edge). Then the pump alone, biased by the bias block's `ib_cp`, has up and dn held on and then off, and `.noise` reads its current into vctrl, held at the lock level, from 10 kHz to 1 GHz.

The line nodes take ten kicks each over ±1.8 t_r around their crossing, spread over four stages. The receiver, shifter and buffer nodes take one or two kicks near their crossing, and before it for the end node of a window.

### Equations

| Step | Formula | Function |
|---|---|---|
| White level of a swept current | S_w = S(1 GHz), S the one-sided density squared (A²/Hz) | `white_level` |
| White edge variance of one node | σ² = (S_w/2)·∫Γ²dτ | `edge_variance` |
| ISF energy and integral of a line node | trapezoids of Γ² and of Γ over its swept kicks, which must end below half the peak | `isf_energy`, `isf_integral` |
| The same for another node | κ·Γ_peak²·t_r and μ·Γ_peak·t_r, with κ = ∫Γ²/(Γ_peak²·t_r) and μ = \|∫Γ\|/(Γ_peak·t_r) from the two line nodes | `peak_energy`, `peak_integral` |
| Spectrum of one node's edge noise | 2σ²T + (∫Γdτ)²·Σₖ (S(fₖ) − S_w), fₖ = \|f + k/T\| inside the sweep | `white_spectrum`, `slow_spectrum` |
| To phase 12 | \|1 − CL\|² between tap0 and t12 (twelve stages, shifter), \|1 + CL·(z − 1)\|² ahead of tap0 (receiver, two dummy stages), 1 after t12 (buffer) | `transfer` |
| Regulator | Σₖ \|s·T·(W(fₖT)(1 − CL) + (2/12)·W(fₖT/6)(1 + CL·(z − 1)))\|²·S_v(fₖ), W(x) = sin(πx)/(πx) | `regulator_spectrum` |
| Pump charge a period, on state | S_w·w·T + w²·Σₖ W(fₖw)²·(S(fₖ) − S_w), w the on-time | `charge_spectrum` |
| Pump charge a period, idle state | w²·Σₖ W(fₖw)²·S(fₖ), w the period less the on-time | `charge_spectrum` |
| Pump at phase 12 | \|CL\|²·S_q/I², I the charge per unit of phase error | `pump_spectrum` |
| Figure | rms of each spectrum over 10 kHz to 83 MHz, total as root sum of squares | `band_rms` |

CL is the model's closed loop L/(1 + L) with z = exp(j2πfT), and s the line gain at the point. The loop corrects slow delay noise inside the twelve locked stages and the shifter, and makes the output follow the next reference edge for noise ahead of tap0. A noise charge on vctrl acts as an error at the PFD's input, so the line follows it through CL. The regulator's noise reaches every edge as the mean of vreg over the edge's passage, and the aliases of every source above 83 MHz fold into the band.

The white level of a node's current is weighted by ∫Γ², the ISF's mean square times T, and the excess over that level (flicker, and the slow roll-off of bias nodes) by (∫Γ)², the square of its mean times T², because a current that is still over an edge's passage moves the edge by ∫Γ times itself. The node table on stderr lists both parts before the transfer, and each block's white and slow parts after it.

### Assumptions and what is left out

- Each node's current is read at one bias point, mid-transition, for the whole of its ISF, and not treated as cyclostationary. The density at 1 GHz is taken as white, and the excess over it at lower frequencies as constant over the edge's passage. Every node's PSD is flat near 1 GHz (in the tt run of commit 86230ef its value at 1 GHz lies within 7 % of its least value above 100 MHz), and 1 GHz lies well below 1/t_r.
- The ISF of a line node is measured on stages 2, 5, 8 and 11 and applied to all fourteen stages. A window's delay shift is taken as the shift at phase 12, which holds because the line and shifter pass a shift on unchanged.
- The receiver, shifter and buffer nodes are read near their peak only and scaled by the line's ISF shape (κ and μ).
- The pump's current is taken at its DC state, on for the on-time and off for the rest of the period. The off state's current rises with frequency (from 0.003 pA/√Hz at 10 kHz to 0.7 pA/√Hz at 1 GHz in the same run), a capacitive current through the off switches, so it has no white floor and is folded through its window up to 1 GHz only. Read with a white floor at its 1 GHz value, it had added 28 % to the pump's variance there. The PFD's own edge noise and the t0 shifter are left out. The loop filter is a MIM capacitor, which is noiseless in the kit's models, so it enters only through C. `ib_cp` is inside the pump run, `ib_reg` inside the regulator's run, and `ib_trim` inside the buffer copies.
- The supply vdda is noiseless, the reference's own jitter is not added, and the other twelve buffers, the PFD and the skew detector load the taps as capacitors.
- Only the locked falling edge is treated.

### Results

All figures are estimates from sensitivities and device noise, on schematic blocks at 166.7 MHz: bench `model`, `signoff sim signoff/retsa.toml model --corner C`, with the 10 pF filter and the pump code table. The main columns are from commit 68eee49, which carries the revised regulator (band-set source legs, about 160 pF on vreg, an input pair four times wider on a 280 µA tail, the start-up path on wake) and the receiver's gated path on vreg. CPU is the analysis time of each ngspice run, single-threaded, two runs at once on a machine shared with other runs.

| Figure (ps, estimate) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Lock band and pump code at 166.7 MHz | 4, 2 | 1, 2 | 6, 1 |
| `jitter_line_ps` (white, slow) | 1.20 (1.18, 0.20) | 1.59 (1.58, 0.19) | 1.01 (0.99, 0.20) |
| `jitter_regulator_ps` | 0.85 | 0.99 | 0.76 |
| `jitter_receiver_ps` (white, slow) | 0.24 (0.24, 0.04) | 0.41 (0.40, 0.07) | 0.19 (0.19, 0.03) |
| `jitter_levelshift_ps` (white, slow) | 0.68 (0.67, 0.11) | 1.13 (1.12, 0.18) | 0.69 (0.69, 0.09) |
| `jitter_buffer_ps` (white, slow) | 0.26 (0.19, 0.17) | 0.27 (0.23, 0.14) | 0.24 (0.16, 0.18) |
| `jitter_pump_ps` | 0.20 | 0.24 | 0.17 |
| `rms_jitter_ps` (row at most 2.5, stretch 1.5) | 1.67 | 2.26 | 1.48 |
| `rms_jitter_ps`, regulator and receiver before their revisions (commit e08cb30) | 1.90 | 2.49 | 1.67 |
| `rms_jitter_ps`, regulator with the wider mirror only (commit d436353) | 1.97 | 2.57 | 1.74 |
| `rms_jitter_ps`, regulator with the wider input pair and 50 pF more decoupling (commit 8d60b9f) | 1.67 | 2.26 | 1.47 |
| `jitter_pump_on_ps` | 157 | 208 | 116 |
| `jitter_isf_kappa`, `jitter_isf_mu` | 1.80, 2.28 | 1.72, 2.22 | 1.74, 2.23 |
| Largest node, white σ per edge (fs) | inb 550 | inb 862 | inb 444 |
| Regulator output noise at 1 and 10 MHz (nV/√Hz) | 6.9, 7.0 | 8.6, 9.1 | 5.6, 5.5 |
| Analysis time of the four jitter runs (s: quiet, kicked, noise, pump) | 78, 87, 49, 22 | 64, 65, 14, 16 | 67, 95, 40, 17 |
| `cpu_s` of the whole bench | 403 | 352 | 320 |

The row is met at every corner, and the stretch row at ff only (1.48 ps). The 2.0 ps aimed at for margin is reached at tt and ff and missed at ss by 0.26 ps. At ss the squares split as 50 % line, 25 % tap12 shifter, 20 % regulator, 3 % receiver, and about 1 % each for buffer and pump, so the line and the shifter now set the figure.

The commits in between moved two sources. The regulator went from 1.51 ps at ss (commit e08cb30) to 1.40 ps with its band-set source and decoupling (commit 58dd2f7), to 1.57 ps with the wider mirror (commit d436353), and to 1.00 ps with the wider input pair (commit 67bb155), while its density at 1 to 10 MHz fell from 14 to 15 nV/√Hz to 8.6 to 9.1 nV/√Hz. Its start-up change (commit 383a3a9) and about 160 pF on vreg (commit 83bf07d) moved no total by more than 0.01 ps. The receiver's gated path on vreg took the receiver from 0.16 to 0.40 ps at ss and from 0.17 to 0.24 ps at tt. The NAND's output ckgb now has a 20 to 80 % transition of 142 ps at tt and 198 ps at ss (54 and 65 ps before), and its white σ per edge is 170 and 278 fs (101 and 98 fs before).

In the runs of commit e08cb30, which read the same circuits as the runs before this change, flicker and the other slow parts add 0.02 to 0.03 ps to the total against the white parts alone, and the pump (0.17 to 0.24 ps in quadrature) about 0.01 ps more, as the design review's scratch run found (CI run of commit 8d0a3be, node noise at 1 GHz only and vctrl ideal: 1.87, 2.46 and 1.63 ps). We see these causes:

- The line's fourteen stages give 1.0 to 1.6 ps, as the plan's budget of 1.2 ps expects. Each stage's nodes have a 20 to 80 % transition of about 245 ps (215 to 260 ps at ss), so their ISF is wide, and its peak is 3 to 7 ps/fC.
- The tap12 shifter's input node inb alone gives 0.44 to 0.86 ps of σ per edge. Its inverter (0.42/0.15 and 0.55/0.35 µm) drives the 2 µm latch device, so its edge is slow (t_r 206 to 314 ps) and its ISF peak is 33 to 54 ps/fC. Input devices near the line inverter's area, which the design review asks for against mismatch (R3-4), would also speed this node up.
- The regulator's output noise above the loop bandwidth gives 0.76 to 0.99 ps against the plan's 0.8 ps, and the line turns 1 mV of vreg into about 11 ps at 166.7 MHz.
- Flicker reaches phase 12 mostly through the buffer and the two dummy stages, which the loop does not correct. The node currents at 10 kHz are 10 to 900 pA/√Hz against 1 to 12 pA/√Hz of white level, and their PSD falls as f^−0.8 to f^−1.2 up to 100 kHz, but the ISF's integral is small (μ about 2.2, so |∫Γ| is about 2.2·Γ_peak·t_r) and the loop's high-pass removes what enters between tap0 and t12 below its 4 to 6 MHz bandwidth.
- The pump's on-state current noise is 6.7 to 8.4 pA/√Hz white and 31 to 37 pA/√Hz near 1 MHz, and its charge in 120 to 210 ps, referred by the charge per unit of error, passes the loop's low-pass. The off state adds about 1 % of the pump's variance.

At ff the noise run took 178 s in the run of commit d436353 (every operating point went through true gmin stepping, 44,000 iterations in all) and 40 to 138 s in the later runs (46 s at commit 67bb155, 138 s at commit 8d60b9f, 40 s at commit 68eee49), against 11 s before the receiver's path moved onto vreg. Scratch decks from the d436353 run put the cost in the receiver copies (6 s for three analyses without them, 41 s with them alone). Those copies hold ref_in and quiet_reft at mid-swing, so both latch clocks of the new retiming flop sit between their levels, and nodesets or `.ic` on the flops did not help.

The plot `doc/plots/phase_noise_sources.png` shows the added phase noise at phase 12 by source from the tt run of commit 68eee49. Below the loop bandwidth only the two dummy stages, the receiver, the buffer, the pump and the share of the regulator that reaches the dummy stages remain.

Note that the kicks are not checked for linearity. A 1 fC line kick moves the edge by up to 7 ps (about 3 % of t_r), and the 0.1 fC kick at inb by about 5 ps. The shifter and buffer windows carry about 0.3 ps of numerical difference between the two runs (tt, period without kicks, scratch run), which limits the smallest sensitivities that the 0.3 fC kicks can read (about 1 ps/fC). The receiver, shifter and buffer nodes rest on one or two kicks each.

### Failures met

- Quiet transients with a maximum step of 45 and 50 ps gave window delays that differed from each other by up to 8 ps (tt, scratch runs). At 20 ps the delays of successive periods lie on a smooth curve within 0.1 ps, so both runs use 20 ps.
- A current source on vreg standing for the line's load until its first edge was tried once, mistimed, and did not shorten the regulator's settling of about 40 ns (tt, scratch run). The runs do not wait for that settling. The quiet run gives the baseline of every period instead, and the first edge already sees the settled stage delay within 1 %.
- With every slot kicking in the same period, the ph12 kick at its crossing landed 3.6 ps after the edge, which upstream kicks had moved, and read almost nothing. Offsets are now taken from the crossing moved by the window's start, and a window's end node is kicked before its crossing.
- The receiver's gate retiming can hold back the first reference edge. The deck starts the reference high and sets gate_sync high.
- With the receiver's retiming flop moved onto vreg, the operating point ignored the nodeset on gate_sync and left it low, so the first reference edge was held back and the quiet run ended with four locked edges instead of five (bench `model`, tt, commit d6330cf, no figure). The flop's state (slave, held, heldb, gate_sync) is now set with `.ic`.
- A first run of the combination took the regulator's density in V/√Hz as a PSD and printed 12 ns. A pytest case now checks that doubling the density doubles that figure.
- After the delay line took its `wake` port, the model bench stopped at its line deck and the kick deck with "Too few parameters for subcircuit type delayline" (tt, no figure). Both decks now connect `wake`, held low.
- In the noise deck, `wrdata node_$copy.dat` read `copy.dat` as the variable's name (scratch deck). The node spectra are written to files without an extension (`node_noise_COPY`).
- The first pump estimate read the off state's current as white at its 1 GHz value over the whole off window and gave `jitter_pump_ps` 0.23, 0.26 and 0.20 ps (bench `model`, commit 86230ef, tt, ss and ff). That current is capacitive and rises with frequency, so the off window is now folded through the sweep without a white floor, which gives 0.21, 0.24 and 0.17 ps.

## CPU time

The bench prints `cpu_s`, the CPU of its own process and every ngspice run. The figures are from the runs above, made one at a time on a machine shared with other runs.

| | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `cpu_s` | 156 | 190 | 106 |
| Line transients, count and analysis time (s) | 13, 106 | 18, 146 | 6, 54 |
| PFD transients, analysis time (s) | 30 | 25 | 31 |
| Pump operating points and node `.ac` (s) | 8 | 7 | 11 |

## Failures met

**Line transients as the line bench runs them.** A transient of the second edges through regulator and line costs about 36 s (`line`, 864 s for 24 points at tt in the CI run of 212577a), and three levels in each of eight bands would have taken 14 minutes. The deck now drives one falling edge into the quiet line, stops each transient with `stop when` once tap12's shifter has fallen, factors with KLU and measures only the bands that the band choice can use. A transient then costs about 0.6 to 1 s per ns of simulated time. ngspice reports some of these stops as "Too many iterations without convergence", but the delay equals that of the full transient (band 7 at vtop, tt, scratch run).

**Every pump operating point needs gmin stepping.** An `.op` of the pump takes about 500 iterations at every vctrl and code, also in a `.dc` sweep, and the first sweep of 24 codes and states over 15 levels took 206 s (tt, scratch run). The currents move by 0.02 % over the control range (code 4 up: 100.866 µA at 0.90 V and 100.855 µA at 1.05 V, tt), so the deck reads them at one level, in 7 to 11 s.

**xhigh_po overflow at ff.** The plain first Newton pass of a transient's operating point overflowed the body expression of the regulator's divider resistor at ff, which ngspice reports as an error although gmin stepping then converged. Every deck now sets `noopiter`, which also saves the failed pass.

**ngspice limits in the decks.** A failed `meas` prints an error, so the line deck measures an edge only after checking that it exists. `compose` makes a scalar of a single value, which the control section cannot index, so the driver refuses vectors of fewer than two values. A file name written as `regulator_$&point.dat` is read as a vector name, so the regulator deck appends every sweep to one file, which the driver splits where the frequency starts again.

**False operating point of the line deck at ss (model, ss_125C_1v71).** In the whole CI run of commit 66cb996 gmin stepping settled band 3 at `vbot` with `vreg` at -3.2 V and the shifter inputs at -1.28 V, so the transient stopped at once, its measures failed and the bench stopped. The same deck passed on the circuits of commits 1d7a538 and c12e81b, which differ only in the regulator's start-up switch and the line's band wells. A `.nodeset` of 1.1 V on the regulator's output and 0.88 V on its `fb` node now seeds every operating point of the deck, and a copy of the failing deck with it gave band 3 at `vbot` 1.013 V and its delay between its neighbours'. The bench then met every row at the three corners (`signoff sim`, commit 49e1ae6, schematic block parameters).

## Not run

The jitter estimate is made at 166.7 MHz only, not at the other points. The comparison with the transistor loop on a 50 ps reference phase step is made by the loop bench, which runs this bench's pump, PFD and regulator decks at its own lock point (loop notes, Model against transistors). The bench was run at the three corners only, not at the crossings. The PFD's `early` margin (a band whose shortest delay lies within about 0.05T of T reads as not below T) is not in the band rule. The line's charge per period assumes equal charge on rising and falling edges.
