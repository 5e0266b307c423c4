# grovemix datasheet

grovemix is the quadrature, sine-weighted LNTA branch of a concurrent dual-carrier receiver on IHP
SG13G2. It takes two inter-band carriers at F_LO − F_IF (550 MHz) and F_LO + F_IF (850 MHz) at once,
with F_LO = 700 MHz and F_IF = 150 MHz, and delivers four differential baseband outputs that a digital
back end combines, by sums and differences, into each carrier's I and Q. It is the noise-cancelling
auxiliary branch of a handset receiver and sits beside a mixer-first branch, which the bench replaces
by a 50 Ω termination.

Two modulated LNTAs perform the first conversion. Each is a pseudo-differential array of seven
cascoded unit transconductor cells a half, and the number of enabled cells follows an eight-code
quantized sine at F_IF (weights 0, ±5/7 and ±1), with LNTA-Q two codes after LNTA-I. Two four-phase 25%
passive mixers at F_LO perform the second conversion, and four fully differential TIAs deliver the
outputs. The theory is that of G. Han and P. R. Kinget, "Double-Conversion, Noise-Cancelling Receivers
Using Modulated LNTAs and Double-Layer Passive Mixers for Concurrent Signal Reception With Tuned RF
Interface", IEEE Transactions on Circuits and Systems I, 2021, Section III.

## Block diagram

```
                      +------------------ gm_array (28 cells) ------------------+
  RF --+-- C_cn -- GN |  LNTA-I  P half 5+2 cells   N half 5+2 cells            |-- OUT_IP/IN -- C_AC --> mixer I --> TIA II, TIA IQ
 50 Ω  |              |  LNTA-Q  P half 5+2 cells   N half 5+2 cells            |-- OUT_QP/QN -- C_AC --> mixer Q --> TIA QI, TIA QQ
 term  +-- C_cp -- GP |  EN[7:0]: one line a group, registered in the sequencer |   R_DC to VMID on every LNTA output
                      +---------------------------^-----------------------------+
  CLK 1.2 GHz --> sequencer ----------------------+        CKP/CKN 1.4 GHz --> lo_gen --> LO0 LO90 LO180 LO270
  IREF 50 µA  --> bias --> VBN VBP, VCN VCP (regulated rails), VMID, VCM, four TIA bias sinks
```

The combined outputs are

    z1 = (BB_II + BB_QQ) + j(BB_IQ − BB_QI)    550 MHz carrier
    z2 = (BB_II − BB_QQ) + j(BB_IQ + BB_QI)    850 MHz carrier

A tone at 550 + Δ MHz appears in z1 at −Δ, and a tone at 850 + Δ MHz in z2 at −Δ.

## Pins

The analog branch (circuits/grovemix.spice):

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF | input | AC-coupled, self-biased | RF node, driven from 50 Ω and terminated in 50 Ω |
| CKP, CKN | input | 0 to VDD, differential | 2·F_LO clock, 1.4 GHz, for the LO generator |
| IREF | input | 50 µA into the pin from VDD | bias reference from the platform |
| EN0 to EN7 | input | 0 to VDD | cell group enables from the sequencer |
| BB_II_P/N, BB_IQ_P/N, BB_QI_P/N, BB_QQ_P/N | output | common mode at VCM (0.2 to 0.4 V) | differential baseband outputs, for a load of 100 fF each |
| VDD, VSS | supply | 1.08 to 1.32 V | supply and ground |

The sequencer (rtl/sequencer.sv):

| Pin | Direction | Function |
|---|---|---|
| clk | input | 8·F_IF = 1.2 GHz |
| rst_n | input | asynchronous reset, active low; every enable off, which is weight 0 on both LNTAs |
| test_freeze | input | holds the sequence at the code on test_code |
| test_code[2:0] | input | the code loaded when test_freeze is asserted |
| en[7:0] | output | EN0 to EN7: I_P_A, I_P_B, I_N_A, I_N_B, Q_P_A, Q_P_B, Q_N_A, Q_N_B |

Group A is five cells and group B two cells of a half, so LNTA-I's weight runs +7, +5, 0, −5, −7, −5, 0,
+5 over codes 0 to 7, and LNTA-Q's is the same two codes later.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | −40 to 85 °C |
| F_LO, F_IF | 700 MHz, 150 MHz |
| Source and termination | 50 Ω each |
| Corners run | typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, −40 °C, low rsil), fast_hot (ff, 1.32 V, 85 °C, high rsil) |

## Results

Each figure names the run that made it and what it was made on: the model (Python, with parameters from
block simulations at the same corner), the schematic, or the extracted layout of the array. The
whole-branch figures run on Magic's extraction of the drawn array, with each device's fingers merged,
and on the schematics of the blocks that are not drawn (bias, LO generator, mixers, TIAs). The mismatch
column holds the worst of eight fixed-seed samples at typical. Every figure below comes from `.ci/run`
on a clean clone of commit 94902f1, unless the run column says otherwise. The whole-branch figures drive the enables from eight sg13g2_buf_4 in place of the sequencer's routed output stage, and the folding, spur and sideband figures depend on that drive.

| Row | Limit | typical | slow_cold | fast_hot | mismatch | Made on | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, 550 MHz carrier (dB) | ≥ 20 | 27.3 | 23.5 | 29.9 | | extracted array | gain bench |
| Conversion gain, 850 MHz carrier (dB) | ≥ 20 | 27.6 | 23.8 | 30.2 | | extracted array | gain bench |
| Gain flatness between the carriers (dB) | ≤ 2 | 0.24 | 0.25 | 0.24 | | extracted array | gain bench |
| Sideband rejection, worse carrier (dB) | ≥ 30 | 40.5 | 34.3 | 41.8 | 31.3 | extracted array | concurrent bench |
| Folding of a 650 MHz tone (dB) | ≥ 16 | 22.3 | 22.4 | 20.7 | | extracted array | folding bench |
| Noise figure with the termination (dB) | ≤ 8.5 | 9.06 | 9.54 | 9.15 | | model | model bench |
| Power, both clocks running (mW): branch, sequencer's enable lanes, its clock tree, the rest of it | ≤ 23 | 24.19: 21.28, 1.14, 1.20, 0.57 | | | | extracted array, routed sequencer | gain bench, `scripts/branch` on a fresh clone of 030fba0 |
| Carrier over other in-band tones (dB) | ≥ 20 | 41.8 | 34.2 | 41.8 | 32.5 | extracted array | concurrent bench |
| Model less transistors, conversion gain (dB) | ≤ 1 | 0.57 | 0.76 | 0.32 | | model and extracted array | gain and model benches |
| Largest baseband spur below the carrier (dB, project row) | ≥ 30 | 16.5 | 8.6 | 15.2 | 12.6 | extracted array | concurrent bench |
| I/Q balance of the array alone (dB) | ≥ 40 | 65.2 | 65.8 | 64.7 | | Magic's extraction | array bench |
| TIA differential phase margin (deg) | ≥ 55 | 60.4 | 60.3 | 60.2 | | schematic | tia_loop bench |
| TIA common-mode phase margin (deg) | ≥ 45 | 64.7 | 71.8 | 55.4 | | schematic | tia_loop bench |
| TIA start-up, later of two starts (ns) | ≤ 50 | 37.4 | 40.8 | 42.7 | | schematic | tia_start bench |
| VCN regulator phase margin (deg) | ≥ 45 | 66.3 | 71.7 | 67.5 | | bias schematic, extracted array | bias_loop bench |
| VCP regulator phase margin (deg) | ≥ 45 | 71.0 | 82.8 | 71.7 | | bias schematic, extracted array | bias_loop bench |
| VMID buffer phase margin (deg) | ≥ 45 | 114.9 | 119.9 | 104.1 | | bias schematic, extracted array | bias_loop bench |
| LNTA outputs' distance to their window, every frozen code (V, project rows) | ≥ 0 | 0.270 | 0.151 | 0.316 | 0.151 | bias schematic, extracted array | array_dc bench |
| LO starts from a supply ramp without the four phases in order, of three (project rows) | 0 | 0 | 0 | 0 | 0 | schematic | lo_start bench |

The noise figure and the baseband spur miss their limits and are open items. The noise figure is an
estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in transient,
so the model carries each contributor's noise density from .noise runs at frozen codes through the
LNTA codes, the LO windows and the TIAs. At typical the termination and the source each contribute
1.36 (relative to the source's own noise at the carrier alone, at 290 K), the cells 2.6 to 2.8, the
TIAs 2.2 to 2.3 and R_DC, C_AC and the switches 0.2. The TIA share grows to 3.4 to 3.5 at slow_cold, where the
low rsil corner takes 32% off the feedback resistance and so 3.3 dB off the gain.

The mismatch samples at slow_cold and fast_hot, on the extracted array, are recorded by
`make corner-samples`. Sample 1 at slow_cold gives 28.72 dB, under the 30 dB limit, which is an open
item, and the other fifteen give 30.38 dB or more. With the gate
overlap that the extracted devices lose put back (`make overlap`), the sideband rejection at slow_cold
is 29.0 dB, which is an open item.

The sequencer's rows are judged without corners, in Icarus and by the flow script, which routes it
with the kit's stock OpenROAD flow at 1.2 GHz and times the routed layout at the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries with a 5% derate:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Testbench failures against the reference model | 0 | 0 of 3108 checks | sequencer bench (Icarus) |
| Enable bits unknown after reset | 0 | 0 of 384 bit samples | sequencer bench (Icarus) |
| Codes out of order after freeze | 0 | 0 | freeze_exit bench (Icarus) |
| Detailed-routing violations | 0 | 0 | flow bench |
| Worst slack, slow library | ≥ 0 ns | 0.0205 ns (setup) | flow bench |
| Worst slack, fast library | ≥ 0 ns | 0.1262 ns (hold) | flow bench |
| Spread of the eight clock-to-enable delays, slow and fast library, at the sequencer's ports, each line a lumped load without its coupling to the neighbouring lines (project rows) | ≤ 10 ps | 7.83 ps, 5.89 ps | flow bench |

The routed sequencer is 95.0 µm by 98.3 µm. Each enable leaves through a register and driver chain of
its own at the die's edge, one chain for each group's line load (0.43 pF on the A lines and 0.29 pF on
the B lines).

## Power

At typical with both clocks running the branch and its sequencer take 24.19 mW, over the 23 mW
limit (gain bench at typical in `scripts/branch` on a fresh clone of 030fba0, extracted array; the
sequencer from the flow's routed netlist and wiring):

| Part | Power (mW) |
|---|---|
| Branch from VDD, IREF included: the array and its rails, four TIAs (about 1.4 mA each by their mirror ratios), the LO generator and the bias | 21.28 |
| Sequencer's eight enable lanes (register and driver chain each), into the array's extracted enable lines | 1.14 |
| Sequencer's clock tree (five sg13g2_buf_16 and three dummy loads) and the kit buffer at its clock pin | 1.20 |
| Rest of the sequencer's logic | 0.57 |
| Total | 24.19 |

The routed wiring inside the sequencer is counted; the wiring between the sequencer and the array is
not drawn yet.

## Power-up

Hold rst_n low while VDD and IREF come up and for at least 500 ns after VDD starts to rise. Reset
turns every cell off, so the gate-bias networks can charge GN and GP from 0 V without the cells
driving R_DC: with the gates low, an enabled cell's pMOS is fully on and its nMOS off.

In `make startup` (typical, a 10 ns supply and IREF ramp, rst_n released at 500 ns, extracted array),
the LNTA outputs rise by up to 68 mV above their final values at the release, and the LNTA outputs,
VMID and every TIA output common mode are within 10 mV of their final values 773 ns after VDD starts
to rise (100 ns averages, so up to 100 ns late). The TIA outputs' common mode is within 10 mV after
102 ns, and every bias node within 1 mV after 998 ns.

The LO generator needs no reset. With the 1.4 GHz clock running while VDD rises in 1 to 300 ns, its
four phases come in order at 700 MHz within 6 ns of the end of the ramp at every corner, crossing and
mismatch sample that was run (lo_start bench in CI, `make lo-start-samples` and `make crossed`,
schematic).

## Bias loops and output window

The bias block holds three feedback loops: the VCN and VCP rail regulators and the VMID buffer. The
bias_loop bench breaks each at its sense gate with a return-ratio probe and the branch's loads, in
reset and at the frozen codes with the fewest (code 0) and the most (code 1) cells on.

| Loop | Phase margin, typical / slow_cold / fast_hot (deg) | Crossover (MHz) | DC loop gain (dB) |
|---|---|---|---|
| VCN regulator | 66.3 / 71.7 / 67.5 | 12.1 / 10.9 / 12.3 | 24.2 / 22.9 / 20.9 |
| VCP regulator | 71.0 / 82.8 / 71.7 | 6.2 / 4.9 / 6.5 | 17.2 / 14.0 / 16.3 |
| VMID buffer | 114.9 / 119.9 / 104.1 | 15.4 / 10.7 / 19.4 | 10.8 / 10.2 / 11.0 |

Each figure is the worst of the three states (the largest crossover, the smallest gain). Every LNTA
output must stay at least 0.30 V from either rail at every frozen code, and array_dc finds it there with
the margins of the table above. The cells' n/p balance is set by replicas of eight separate cell
fingers, and the eight slow_cold samples of `make window-samples` keep at least 0.044 V of margin.

## Test mode

A tester reads the gain and phase of each code with a CW tone near F_LO and the sequencer frozen. While
test_freeze is low the sequencer runs. To freeze it, set test_code first, then raise test_freeze:
test_freeze passes a two-flop synchronizer, test_code is sampled on the second rising CLK edge, the
counter takes that code on the fourth and holds it, and the enables show the frozen code from the
fifth edge on. test_code must be stable from before test_freeze rises until four CLK periods (3.3 ns)
after it, and it is not used again while test_freeze stays high. When test_freeze falls, the count
moves on from the frozen code on the fourth rising edge, and the enables show the next code from the
fifth. A change of test_code while the synchronizer still holds the freeze has no effect.

| Timing at CLK = 1.2 GHz | Value |
|---|---|
| test_code stable | before test_freeze rises, and for 4 CLK periods (3.3 ns) after |
| test_freeze rise to the frozen enables | 5 rising CLK edges |
| test_freeze fall to the next code | 5 rising CLK edges |

The tester procedure, `python3 -m grovemix.tester RECORDS`, reads one record a line, after a header
line `lnta code gain phase_deg`: LNTA-I's codes 0 to 7 in order, then LNTA-Q's, with the linear gain
and the phase in degrees of each. Lines that begin with `#` are comments. It prints each code's weight
error (gain and phase against the LNTA's own fundamental; for the zero-weight codes the residual over
the peak), the I/Q gain and phase error, and the predicted sideband rejection and folding rejection at
650, 350 and 1950 MHz. It stops with the file and line on a missing, garbled, repeated or unordered
record, on an unknown LNTA name and on a value that is not finite.

## Model

`grovemix/model.py` holds the branch's theory: the quantized sine weights and their harmonics, the
folding rejection of a tone folded by an IF or an LO harmonic, the sideband rejection from gain and
phase imbalance, the conversion gain from block parameters and the noise factor with quantized
weights. Its tests reproduce these known answers:

| Known answer | Value | Model |
|---|---|---|
| Ideal-sine noise factor 2 + 16γ/(π·G_m,pk·R_S), 90 mS, γ = 2/3, 50 Ω | 4.40 dB | 4.40 dB |
| Quantized noise figure for M = 4, 8, 16, 32 (seven cells, N = 4) | not rising | 5.96, 5.47, 5.39, 5.32 dB |
| Folding rejection at 650, 350 and 1950 MHz | 19.1, 16.9, 9.5 dB | 19.08, 16.90, 9.54 dB |
| Sideband rejection, 2% gain and 1° phase imbalance | 37.6 dB | 37.59 dB |

Note that the quantized noise figure rises again, by 0.005 dB, from M = 32 to M = 64, because seven
cells cannot follow a finer sine. The folding figures keep the strongest path alone, as the article
does; every path together gives about 18.75 dB at 650 MHz for an ideal branch.

The model bench takes its parameters at each corner from .op, .ac and .noise runs of the blocks: the
array at its eight frozen codes into its mixers with one LO phase held on (G_m per code, the RF-node
and LNTA-output losses, each contributor's noise), the LO generator (its duty at the switch threshold)
and one TIA fed from the LNTA side as the mixer translates it (transimpedance and output noise). The
gain bench runs the same block simulations and prints model_error_db against its own transistor run.

## Layout

![The drawn array](gm_array.png)

Only the transconductor array is drawn, 275.9 µm by 196.0 µm, as a common-centroid array of 28 unit
cells on a 7 by 5 core with dummies. LNTA-Q's cells are the mirror image of LNTA-I's about the centre
column, and every group's centroid is the array's centre. It passes DRC and LVS, and its extraction
is simulated in every whole-branch run.

## Plots

![Conversion gain and sideband rejection at the three corners](corners.png)

![Sideband rejection in the eight mismatch samples at typical](sbr_samples.png)

![The four LO phases at the mixer switches at typical](lo_phases.png)

The plots are made by `scripts/plots.py` from the output folder of `signoff run signoff/grovemix.toml`,
here that of the CI run of 94902f1
(`make plots`).
