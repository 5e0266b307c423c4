# grovemix

grovemix is the noise-cancelling auxiliary branch of a handset receiver on IHP SG13G2 that takes two
inter-band carriers at F_LO ± F_IF (550 MHz and 850 MHz, with F_LO = 700 MHz and F_IF = 150 MHz) at
once. Two modulated LNTAs, I and Q, turn the RF node into current and perform the first conversion:
the number of active unit transconductor cells follows an eight-phase quantized sine at F_IF, with Q
two codes after I. Two four-phase 25% passive mixers at F_LO perform the second conversion, and four
fully differential TIAs deliver the baseband outputs BB_II, BB_IQ, BB_QI and BB_QQ. A digital back
end combines them into each carrier's I and Q:

    z1 = (BB_II + BB_QQ) + j(BB_IQ − BB_QI)    550 MHz carrier
    z2 = (BB_II − BB_QQ) + j(BB_IQ + BB_QI)    850 MHz carrier

The circuits are hand-written SPICE on the PDK's sg13_lv MOS devices, rsil resistors and cap_cmim
capacitors. The sine sequencer is SystemVerilog. The theory is that of the article "Double-Conversion,
Noise-Cancelling Receivers Using Modulated LNTAs and Double-Layer Passive Mixers for Concurrent Signal
Reception With Tuned RF Interface" (G. Han and P. R. Kinget, IEEE Transactions on Circuits and
Systems I, 2021), Section III.

## Block diagram

```
                      +------------------ gm_array (28 cells) ------------------+
  RF --+-- C_cn -- GN |  LNTA-I  P half 5+2 cells   N half 5+2 cells            |-- OUT_IP/IN -- C_AC --> mixer I --> tia II, tia IQ
 50 Ω  |              |  LNTA-Q  P half 5+2 cells   N half 5+2 cells            |-- OUT_QP/QN -- C_AC --> mixer Q --> tia QI, tia QQ
 term  +-- C_cp -- GP |  EN[7:0]: one line a group, registered in the sequencer |   R_DC to VMID on every LNTA output
                      +---------------------------^-----------------------------+
  CLK 1.2 GHz --> sequencer (SystemVerilog) ------+        CKP/CKN 1.4 GHz --> lo_gen --> LO0 LO90 LO180 LO270
  IREF 50 µA  --> bias --> VBN VBP (cascode replicas), VCN VCP (rails), VMID, VCM, four TIA bias sinks
```

| Block | File | Ports |
|---|---|---|
| grovemix (top) | circuits/grovemix.spice | RF CKP CKN IREF EN0..EN7 BB_II_P/N BB_IQ_P/N BB_QI_P/N BB_QQ_P/N VDD VSS |
| bias | circuits/bias.spice | IREF VBN VBP VCN VCP VMID VCM IBT0..IBT3 VDD VSS |
| gm_array, with gm_cell | circuits/gm_array.spice | GN GP EN0..EN7 OUT_IP OUT_IN OUT_QP OUT_QN VCN VCP VDD VSS |
| mixer (two) | circuits/mixer.spice | IN_P IN_N LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VSS |
| lo_gen | circuits/lo_gen.spice | CKP CKN LO0 LO90 LO180 LO270 VDD VSS |
| tia (four) | circuits/tia.spice | IN_P IN_N OUT_P OUT_N VCM IBIAS VDD VSS |
| sequencer | rtl/sequencer.sv | clk rst_n test_freeze test_code[2:0] en[7:0] |

The enables are EN0 = I_P_A, EN1 = I_P_B, EN2 = I_N_A, EN3 = I_N_B, EN4 = Q_P_A, EN5 = Q_P_B,
EN6 = Q_N_A and EN7 = Q_N_B, where group A is five cells and group B two cells of a half.

## Results

The figures below come from the run of `signoff run` on both configurations that `.ci/run` made on a
clean clone of commit 94902f1 with an empty HOME, but for the power row, which comes from the README's
main command (`scripts/branch`) on a fresh clone of 030fba0. The whole-branch rows (gain, concurrent, folding)
run on the drawn array's extracted netlist, with Magic's capacitance and each device's fingers merged,
and on the schematics of the blocks that are not drawn (bias, LO generator, mixers, TIAs). The model's
block runs use the same netlists. The TIA rows run on the TIA's schematic, the bias loop and output
window rows on the bias block's schematic with the extracted array, array_iq_balance on Magic's
extraction of the array alone, and the sequencer rows on its RTL (Icarus) and on its routed
layout (flow). The mismatch column holds the worst of eight fixed-seed samples at the typical corner.
`signoff` labels every figure of `signoff/grovemix.toml` as schematic in its table, because that
configuration is of kind models and draws only one of its cells; the run folders show that the array
was the project's extracted netlist in every whole-branch and model run. The whole-branch figures drive the enables from eight sg13g2_buf_4 in place of the sequencer's routed output stage, and the folding, spur and sideband figures depend on that drive.

| Row | Limit | typical | slow_cold | fast_hot | mismatch | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain, 550 MHz carrier | ≥ 20 dB | 27.3 | 23.5 | 29.9 | | extracted array | gain |
| Conversion gain, 850 MHz carrier | ≥ 20 dB | 27.6 | 23.8 | 30.2 | | extracted array | gain |
| Gain flatness between the carriers | ≤ 2 dB | 0.24 | 0.25 | 0.24 | | extracted array | gain |
| Sideband rejection, worse carrier | ≥ 30 dB | 40.5 | 34.3 | 41.8 | 31.3 | extracted array | concurrent |
| Folding of a 650 MHz tone | ≥ 16 dB | 22.3 | 22.4 | 20.7 | | extracted array | folding |
| Noise figure with the termination (model, estimate from .noise) | ≤ 8.5 dB | 9.06 | 9.54 | 9.15 | | extracted array (block runs) | model |
| Power with both clocks running: branch, sequencer's enable lanes, its clock tree, the rest of it | ≤ 23 mW | 24.19: 21.28, 1.14, 1.20, 0.57 | | | | extracted array, routed sequencer | gain (main command, 030fba0) |
| Carrier over other in-band tones | ≥ 20 dB | 41.8 | 34.2 | 41.8 | 32.5 | extracted array | concurrent |
| Model less transistors, conversion gain | ≤ 1 dB | 0.57 | 0.76 | 0.32 | | extracted array | gain |
| Largest baseband spur below the carrier (project row) | ≥ 30 dB | 16.5 | 8.6 | 15.2 | 12.6 | extracted array | concurrent |
| I/Q balance of the array alone | ≥ 40 dB | 65.2 | 65.8 | 64.7 | | Magic's, alone | array |
| TIA differential phase margin | ≥ 55° | 60.4 | 60.3 | 60.2 | | schematic | tia_loop |
| TIA common-mode phase margin | ≥ 45° | 64.7 | 71.8 | 55.4 | | schematic | tia_loop |
| TIA start-up, later of two starts | ≤ 50 ns | 37.4 | 40.8 | 42.7 | | schematic | tia_start |
| VCN regulator phase margin | ≥ 45° | 66.3 | 71.7 | 67.5 | | bias schematic, extracted array | bias_loop |
| VCP regulator phase margin | ≥ 45° | 71.0 | 82.8 | 71.7 | | bias schematic, extracted array | bias_loop |
| VMID buffer phase margin | ≥ 45° | 114.9 | 119.9 | 104.1 | | bias schematic, extracted array | bias_loop |
| LNTA outputs' distance to their window at every frozen code (project rows) | ≥ 0 V | 0.270 | 0.151 | 0.316 | 0.151 | bias schematic, extracted array | array_dc |
| LO starts from a supply ramp without the four phases in order, of three (project rows) | 0 | 0 | 0 | 0 | 0 | schematic | lo_start |
| Sequencer testbench failures, enable bits unknown after reset | 0, 0 | 0, 0 | | | | RTL | sequencer |
| Sequencer codes out of order after freeze | 0 | 0 | | | | RTL | freeze_exit |
| Routed sequencer: routing violations, worst slack at the slow and fast libraries | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.021, 0.126 | | | | routed | flow |
| Routed enable spread at the slow and fast libraries, at the sequencer's ports, each line a lumped load without its coupling to the neighbouring lines (project rows) | ≤ 10 ps | 7.83, 5.89 | | | | routed | flow |

The noise figure misses the specification's 8.5 dB at every corner and is open in `signoff/pending`,
with three recorded attempts (see Model below). The planted faults in `signoff/grovemix.toml` (the TIA
compensation and the sequencer's Q offset) are both caught, and the layout fault is caught twice in
`signoff/gm_array.toml`.

Every transistor row of the specification is met at the three corners and in the eight typical
samples on the extracted array, and the sideband rejection misses in one of the slow_cold samples that
CI does not run (below). The stretch rows gate nothing: the sideband rejection misses 39 dB at
slow_cold and in seven of the eight typical samples. On the schematic array the previous CI run gave a
sideband rejection of 44.3, 47.7 and 44.0 dB and a baseband spur of 20.4, 13.2 and 18.3 dB at the
three corners. The drawn array costs most of that at slow_cold, because neighbouring enable lines
couple (about 79 fF a pair) and so delay an I line and a Q line differently. With the gate overlap
that the extracted devices lose put back (`make overlap`), the sideband rejection at slow_cold is
29.0 dB, under the limit, so that row is open in `signoff/pending`. Shielding every enable line and
driving it from sg13g2_buf_16 gave 45.7 dB at slow_cold in one run, with a larger spur, and is not
adopted yet (doc/attempts/sbr-extracted-1.md to -3.md). The power misses the specification's 23 mW and is open in
`signoff/pending`; the table gives it as the branch and the routed sequencer's three parts: its eight
enable lanes (each register and driver chain, into the array's extracted enable lines), its clock tree
of sg13g2_buf_16 with the kit buffer at its clock pin, and the rest of its logic, from a short run of
the flow's routed netlist with each net's routed wiring from the flow's SPEF. Three recorded attempts
(doc/attempts/power-1.md to power-3.md) did not bring it to 23 mW; the best, a smaller TIA tail and
output stage, reached 23.16 mW (gain bench at typical, extracted array, not kept).

Each whole-branch run prints `settle_mv`, the largest drift across its window (6.9 mV at typical,
4.5 mV at slow_cold and 11.6 mV at fast_hot in the concurrent runs of the CI run above, and up to
11.7 mV in the typical samples). On the schematic array, `make window` moved sbr_db by −0.13 dB at typical (settle_mv 12.6) and by +1.08 dB at slow_cold
(settle_mv 13.9) when the window started 50 ns later, which is just outside the 1 dB bound, so the
bias settling is an open item; that target was not rerun on the extracted array. In the CI run the
operating point of every whole-branch run converged by source stepping at typical and slow_cold and in
six of the typical samples, and by gmin stepping elsewhere, with no transient fallback, because the
whole-branch decks give every node 10 GΩ to ground.

The bias block's three loops, the VCN and VCP regulators and the VMID buffer, are each broken at
their sense gate by the bias_loop bench, with the LNTA pair, C_AC, the mixers and the four TIAs
attached, in reset and at the frozen codes with the fewest and the most cells on. The VCN loop
crosses at 10.9 to 12.3 MHz at the three corners, and at the four crossed corners its margin is 65.2°
or more (doc/results/crossed.md, schematic array). The VMID buffer has only 10 to 11 dB of DC loop
gain with cells on (7.8 dB at ss, 1.08 V, 85 °C), so VMID moves with the cells' n/p imbalance: at
slow_cold it falls by 26 mV at code 0, and the enabled output by a further 52 mV. The output window
still holds at every frozen code at every corner and in every sample that was run, the least margin
being 0.151 V at slow_cold without mismatch and 0.044 V in the worst of the eight slow_cold samples
(doc/results/window_samples.md).

The LO generator starts on its own. The lo_start bench starts it, with both mixers and the bias
block on the same supply, three times from a supply ramp with the clock running and no initial
condition, and in every start the four phases come in order at 700 MHz within 6 ns of the ramp's end: at
the three corners and in the eight typical samples in CI, in the eight samples at slow_cold and at
fast_hot (doc/results/lo_start_samples.md) and at the four crossed corners (doc/results/crossed.md),
all on the schematic. Each latch's keepers split two equal outputs within a few LO periods, and they
take their clock one buffer stage early, so that they are off before the data inverters drive
(doc/failures/lo_gen-dead-start.md).

`make startup` starts the whole branch from a 10 ns supply and reference ramp with rst_n held low for
500 ns, on the extracted array (doc/results/startup.md). At the release the LNTA outputs rise by up to
68 mV and VMID by 37 mV above their final values, and the LNTA outputs, VMID and every TIA output
common mode are within 10 mV of their final values 773 ns after the supply starts to rise, every bias
node within 1 mV after 998 ns. Those times come from 100 ns trailing averages, which hold whole
periods of the tones and their products; the post script took them from the run's waveforms after its
average was widened from 20 ns, which had counted the converted tones on the LNTA outputs (±5 mV) as
unsettled and put the outputs at 1120 ns.

Recorded runs apart from CI are in doc/results. gate_overlap.md (`make overlap`) and corner_samples.md
(`make corner-samples` on the circuits of 465ff0c) are on the extracted array. In corner_samples.md
sample 1 at slow_cold gives a sideband rejection of 28.72 dB, under the 30 dB that every sample must
meet, which is an open item in `signoff/pending`; the other seven slow_cold samples give 30.38 dB or
more and the eight fast_hot samples 33.18 dB or more, with spur_db down to 8.87 dB. That run shared
the cores with other runs of this project. tester.md (`make tester`) puts the tester procedure's
predictions from the extracted array's frozen codes beside the array bench and the folding bench at the
three corners. mismatch.md (`make mismatch-blocks`, extracted array and schematic LO generator and
TIAs) gives each block's errors in eight samples and the model's sideband rejection from them beside
the branch's samples: the array alone now spreads most at typical (σ of 2.0% and 1.1°, with 30.3 dB in
its worst sample, whose LNTA-I and LNTA-Q peak G_m differ by 6%), and the LO generator most
at slow_cold. window_samples.md (`make window-samples`) and startup.md (`make startup`) are on the
extracted array too. The others were made on the schematic array: crossed.md (`make crossed`, where
every TIA row, every bias loop row, the output window, the mixer R_on and the LO start hold at four crossed
corners), window.md and reltol.md.

## Run times

Magic writes every finger of the array as a device (2212 against the schematic's 616), so the whole
branch runs on the extracted netlist with each device's fingers merged again, which costs about what
the schematic array did. On the machine of the earlier records a whole-branch run took 19 to 23
CPU-minutes, read from the process table, the gain and concurrent runs at slow_cold being the longest.
ngspice's own count for the concurrent run at slow_cold, with four runs sharing 8 cores, was 1,359
CPU-seconds (22.7 CPU-minutes) for 20,347 accepted and 5,488 rejected time points, 78% of it in
loading the devices' equations (doc/attempts/run-time-3.md). That is against the 6 CPU-minute aim, so
the whole-branch benches allow 60 minutes a run. The gain bench also runs the model's block
simulations, about 1 to 2 CPU-minutes, and so does the model bench at each corner; the flow script
takes 1 to 2.5 minutes.

`.ci/run` on a clean clone of 030fba0 with an empty HOME, with the routed sequencer's power run in the gain bench, passed
after 84.1 minutes of wall time and 536 CPU-minutes (32,035 s user and 153 s system) on 8 cores, two
by-hand sequencer_power runs sharing the cores for its first four minutes; for about 2 CPU-minutes of
added work it took twice the CPU of 94902f1's run, which points to slower cores on that machine.
`.ci/run` on a clean clone of 94902f1 with an empty HOME took 40.5 minutes of wall time and 252
CPU-minutes (15,032 s user and 73 s system) on 8 cores, with nothing else running, and gave every
figure of the table above but the power row; each of its eleven lo_start runs took 1.5 to 2.1 minutes from its deck to its
post script's log, on shared cores. A clean clone of
e74145e, before the lo_start rows, took 36.2 minutes and 200 CPU-minutes, and one of 3d40750, before
the bias loop and output window rows, 49.0 minutes and 273 CPU-minutes. The machine of those runs has faster cores than the earlier one: on it each
whole-branch run took 13.4 to 15.6 minutes from its deck to its log (16.5 to 17.9 for the gain runs,
with the model's block runs), eight at a time on the 8 cores, so at most that many CPU-minutes. On the
earlier machine, on 8 cores, a clean clone of 6dbdea2 took 76.6 minutes of wall time and 425
CPU-minutes with nothing else running; a clean clone of a78ab9a took 92.7 minutes and 463 CPU-minutes
while the README's main command (77 CPU-minutes) shared the cores for 39 minutes and a `make
mismatch-blocks` run for about 10; and a clean clone of d2c6b93, before the model and the flow, took
78.3 minutes and 404 CPU-minutes while one other whole-branch run shared the cores for about 30
minutes.

Each attempt to shorten a run was measured on the extracted concurrent run at slow_cold, one change at
a time, and kept only where every whole-branch figure moved by less than 0.3 dB. A reltol of 1e-3
halves a run but moves sbr_db by more than 1 dB (doc/attempts/run-time-1.md, run-time-2.md and
reltol-1.md). Sine sources for the clocks save at most 17% of CPU, and trapezoidal integration and a
reltol of 6e-4 take 25% and 20% fewer Newton iterations, but each moves sbr_db or spur_db by more
than 0.3 dB; an abstol of 1e-10 takes 2% fewer (run-time-3.md to run-time-6.md). None is kept. Two
levers were not run, because the benches as they stand rule them out: the first 50 ns of each 150 ns
run are settling, but the bias has not settled when the window opens (a window 50 ns later moved
sbr_db by +1.08 dB at slow_cold, `make window`, schematic), so a shorter settling time would move the
figures further; and the gain (560 and 860 MHz), concurrent (560 and 870 MHz) and folding (560 and
660 MHz) benches each drive the tone pair that defines their rows, so no two of them can share a run.
The run time is an open item in `signoff/pending`.

## Running it

You need the tools of this machine: ngspice 45 with the PDK's OSDI models, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`, by default /opt/orfs/flow) for the
sequencer's flow, Python 3 with NumPy, pytest and Matplotlib (for the plots), a Python with KLayout's
module for the layout script (`PYTHON_EXE`, by default /opt/eda/bin/python3), and `signoff`, the
project's sign-off command. The project
writes no check of its own for what `signoff` judges. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the open list in
`signoff/pending`.

On a fresh machine, one command installs what is missing, builds the sequencer views and runs the three
whole-branch benches at the typical corner with nominal devices (no mismatch samples), printing the
results table:

    scripts/branch

It prints the rows as `signoff sim` judges them and the table that it writes, and exits with the
status of `signoff sim`. A non-zero exit means that a row missed at typical or that a run failed; a
missed row may still be one of the open items in `signoff/pending`, which `signoff run` reports as
OPEN. At present the baseband spur and power rows miss at typical, so the command exits 1: on a fresh
clone of 030fba0 with an empty HOME it did so after 11.5 minutes of wall time and 28.4 CPU-minutes
(1,692 s user and 10 s system) on 8 cores, set-up, build and the sequencer's flow included, with
nothing else running. `make branch` runs the same benches, and make then exits 2.

and one command does the same set-up and runs the tests, first the unit tests of the measurement code,
then `signoff run` on every configuration in `signoff/`:

    .ci/run

While you design, run one bench at one corner, for example
`signoff sim signoff/grovemix.toml concurrent --corner typical --samples 0`.

| Make target | What it does |
|---|---|
| `make` | compiles the sequencer for d_cosim, runs its flow (`flow/run`) for the routed netlist and wiring that the power run uses, and draws and extracts the array |
| `make layout` | the array's GDS, Magic's extraction of it, and the netlist with merged fingers that the whole branch runs on |
| `make layout-png` | the picture of the array in doc/gm_array.png |
| `make overlap` | RF load and the slow_cold gain and concurrent figures with the extracted array's gate overlap put back, recorded in doc/results/gate_overlap.md |
| `make test` | unit tests, then `signoff run` on each configuration |
| `make branch` | gain, concurrent and folding benches at typical with nominal devices, with the results table |
| `make blocks` | lo_phases, array_dc, bias_rails and bias_loop at slow_cold and fast_hot |
| `make crossed` | each block's shortest bench at four crossed corners, recorded in doc/results/crossed.md |
| `make mismatch-blocks` | array, LO and TIA balance in 8 mismatch samples at typical and slow_cold, recorded in doc/results/mismatch.md |
| `make corner-samples` | concurrent bench in the 8 mismatch samples at slow_cold and fast_hot, recorded in doc/results/corner_samples.md |
| `make lo-start-samples` | lo_start's three starts in the 8 mismatch samples at slow_cold and fast_hot, recorded in doc/results/lo_start_samples.md |
| `make window-samples` | array_dc's LNTA output levels at every frozen code in the 8 mismatch samples at slow_cold and fast_hot, recorded in doc/results/window_samples.md |
| `make window` | concurrent figures in a window that starts 50 ns later, recorded in doc/results/window.md |
| `make startup` | whole branch from a supply ramp, recorded in doc/results/startup.md |
| `make reltol` | concurrent bench at a tenfold tighter reltol, recorded in doc/results/reltol.md |
| `make freeze-exit` | sequencer testbench that leaves freeze while test_code moves |
| `make sequencer-bench` | sequencer testbench against its reference model, and the reset test |
| `make tester` | the tester procedure on the extracted array's frozen codes at the three corners, beside the folding bench, recorded in doc/results/tester.md |
| `make plots` | the datasheet's plots, from the output folder of `signoff run signoff/grovemix.toml` |

## Model

`grovemix/model.py` holds the branch's theory after Section III of the article: the quantized sine
weights and their IF harmonics, the folding rejection of a tone folded by an IF or an LO harmonic,
the sideband rejection from gain and phase imbalance, the conversion gain from block parameters and
the noise factor with quantized weights. Its tests reproduce the specification's known answers (the
ideal-sine noise factor of 4.40 dB, a quantized noise figure that does not rise from M = 4 to 32,
folding rejection of 19.1, 16.9 and 9.5 dB at 650, 350 and 1950 MHz, and 37.6 dB for 2% and 1° of
imbalance).

The model bench (`grovemix/model_bench.py`) takes the model's parameters at its corner from block
runs on the extracted array and the other blocks' schematics, in `grovemix/blocks.py`:

| Block run | Deck | Parameters |
|---|---|---|
| array at its eight frozen codes, the RF node from 50 Ω into the termination, each output through C_AC into a mixer with its LO0 switches on and the TIA's input capacitors behind them | benches/model_array.sp (.op, .ac at 560, 710 and 860 MHz, .noise) | each LNTA's G_m per code at the RF node, the gate coupling, each noise contributor at LNTA-I's output, and the LNTA side's impedance at F_LO |
| LO generator with both mixers | benches/lo_phases.sp (transient) | the gap between the phases at the switch threshold, so the LO duty |
| one TIA fed through a switch held on and the LNTA side as the mixer translates it, 2/sinc²(π/4) times its impedance at F_LO | benches/model_tia.sp (.op, .ac, .noise at 10 MHz) | the transimpedance, the switch's R_on, and the TIA's own output noise |

The noise figure is an estimate from .noise: each contributor's density at a frozen code is carried
through the codes' gains, the LO windows and the TIAs to the combined output and compared with the
source's own noise at the carrier, at 290 K. `gamma_cell`, `zt_ohm`, `lo_duty` and every `share_`
figure are printed with it. The block runs use ngspice's default solver, because KLU breaks .noise.
That rsil makes thermal noise in .noise was checked once: at typical the 50 Ω source's noise,
referred to the RF node through the peak code's gain, reads 2.02e-19 V²/Hz, where kT·R_S is
2.07e-19 V²/Hz and the node's divider is near one half. The gain bench runs the same block simulations at its corner and prints
`model_error_db`, the larger over both carriers of the model's conversion gain less its own. The model
reads 0.1 to 0.7 dB above the transistors.

The model's noise figure misses the specification's 8.5 dB at every corner (9.05 dB at typical, 9.56
dB at slow_cold). The cells (G_m,pk of 51 mS at the RF node, γ of 0.9) and the TIAs, whose noise gain
is set by the LNTA side's impedance at F_LO, contribute most. Three attempts on the TIAs and R_DC
(doc/attempts/nf-1.md to nf-3.md) reached 8.70 dB at slow_cold, so the array's G_m,pk must also grow.
The planted fault that ties the array's pMOS gates to GN (tests/faults/lnta_pmos_bias.patch) raises the
figure to 12.26 dB, but it is not a `[[fault]]` entry yet, because the row it would turn is not met.

The tester procedure, `python3 -m grovemix.tester RECORDS`, reads a tester's frozen-code gain and phase
records (the format is in doc/datasheet.md) and prints each code's weight error and the folding and
sideband rejection that they predict. `make tester` runs it on the array bench's frozen codes of the
extracted array and records it beside the transistor figures in doc/results/tester.md.

## Sequencer

`rtl/sequencer.sv` is a four-bit Johnson counter at 1.2 GHz with a two-flop synchronizer on
test_freeze and registered enables. A count that is no Johnson state, for example after a supply
glitch, clears to code 0 within seven clocks. Its self-checking testbench (benches/sequencer_tb.sv)
compares every enable, shortly after each clock edge, with a reference model that takes the weights
from the quantized sine, and checks that all eight move on one edge, freeze at each code, leave
freeze while test_code moves, and reset, and that the legal sequence follows within eight clocks
when the count is planted in each of its 16 states. The reset test (benches/sequencer_reset_tb.sv) counts enable bits that
are X or Z from the first clock of reset through 20 clocks after it. `scripts/sequencer_bench` runs
both in Icarus.

`flow/run` takes the sequencer through the kit's stock OpenROAD flow and times the routed layout at
the kit's slow and fast libraries with a 5% derate (flow/README.md). Each enable leaves through a lane
of its own, its register and a driver chain at the die's edge beside its pin, so that the routed
clock-to-enable delays of the eight enables spread by 7.8 ps at the slow and 5.9 ps at the fast library,
at the sequencer's ports, each line a lumped load without its coupling to the neighbouring lines. The whole-branch benches still drive the array through eight sg13g2_buf_4, and these do
not match the lanes: by the kit's typical Liberty tables with the same loads, a sg13g2_buf_4 drives a
B line about 100 ps (rising) and 80 ps (falling) ahead of an A line. The I and Q lines of a group carry
the same load, so this skew shapes both LNTAs' staircases alike and does not unbalance them, but the
benches' windows are not the product's until the routed stage drives the lines (listed in
`signoff/pending`).

## Layout

![The drawn array](doc/gm_array.png)

Only the transconductor array is drawn. `layout/gm_array.py` places the kit's PCells and wires them,
and `make layout` writes build/gds/gm_array.gds, Magic's extraction of it, and the same netlist with
the fingers of each device merged again. The array is 275.9 µm by 196.0 µm.

The unit cell holds its nMOS row at the bottom and its pMOS row in an n-well at the top, with a routing
channel between them. Every terminal rises on Metal2 to a Metal3 track of its net in the channel, and
Metal4 lines run up each column of cells: the eight enables, the four outputs, GN, GP, VCN, VCP and the
supplies. A cell belongs to its group only through the two Via3 that tie its enable and output tracks
to the lines of that group, so every cell carries exactly the same wire. Supply lines shield the enable
and output bundles, so that every enable line has two neighbours at one spacing.

The 28 cells sit on a core of 7 columns by 5 rows. LNTA-Q's cells are the mirror image of LNTA-I's
about the centre column, which holds dummies, and each group's places sum to zero in both directions,
so every group's centroid is the array's centre and the I and Q groups have equal second moments.
A dummy row above and below and a narrow dummy column at each side give the edge cells the same
surroundings as the inner ones.

| Row | x = −3 | x = −2 | x = −1 | x = 0 | x = 1 | x = 2 | x = 3 |
|---|---|---|---|---|---|---|---|
| y = 2 | I_N_A | Q_P_A | Q_P_B | dummy | I_P_B | I_P_A | Q_N_A |
| y = 1 | I_P_A | Q_N_A | Q_N_B | dummy | I_N_B | I_N_A | Q_P_A |
| y = 0 | I_P_A | dummy | Q_N_A | dummy | I_N_A | dummy | Q_P_A |
| y = −1 | Q_N_A | Q_P_A | I_N_B | dummy | Q_N_B | I_P_A | I_N_A |
| y = −2 | I_N_A | Q_P_A | I_P_B | dummy | Q_P_B | I_P_A | Q_N_A |

The array is signed off on its own by `signoff run signoff/gm_array.toml`: DRC, LVS, extraction of
capacitance, and the array_iq_balance row, which runs the array bench at the eight frozen codes of
both LNTAs on Magic's extraction. Magic writes every finger as a device (2212 in the array against the
schematic's 616), which would make every whole-branch run several times slower, so the whole branch
(`signoff/grovemix.toml`) runs on the merged netlist of `layout/merge_fingers.py`, which holds every
capacitance that Magic extracted. At typical the array bench gives 65.25 dB on Magic's netlist and
64.91 dB on the merged one (`signoff sim` of the array bench in each configuration).

## Benches

The whole-branch benches drive the RF node from a 50 Ω source into the 50 Ω termination with two tones
of −40 dBm available each, feed the 1.4 GHz differential clock and the 1.2 GHz sequencer clock through
50 Ω with 30 ps edges, take IREF from a current source with 1 MΩ in parallel, and load every output
with 100 fF. The sequencer runs as its RTL in ngspice's d_cosim (Icarus), and its eight outputs reach
the array through kit buffer cells (sg13g2_buf_4). Each run starts from a converged operating point
with the TIA outputs set by `.nodeset` and the divider state by `.ic` (and 10 GΩ from every node to
ground, so that the operating point converges with the divider held), settles for 50 ns, and then
measures over a 100 ns window that holds whole cycles of every tone and clock. It prints `settle_mv`,
the largest drift across the window of a TIA output common mode, an LNTA output or a bias rail.

| Bench | Stimulus | Figures |
|---|---|---|
| gain (command) | 560 and 860 MHz, a short run of the routed sequencer into the LNTA pair's enable lines for its power, and the model's block runs | cg_low_db, cg_high_db, cg_flatness_db, power_mw, model_error_db |
| concurrent | 560 and 870 MHz | sbr_db, sir_db, spur_db |
| concurrent_late | the concurrent bench, 50 ns longer | its figures in the usual window and in one 50 ns later |
| folding | 560 and 660 MHz | fold_650_db |
| tia_loop | one TIA with its input network and loads, loop broken by double injection | pm_deg, cm_pm_deg |
| tia_start | one TIA from outputs at VDD and from a 10 ns supply ramp | settle_ns |
| freeze_exit (command) | Icarus testbench of the sequencer | freeze_exit_errors |
| sequencer (command) | Icarus testbench of the sequencer against a reference model of the code table, and a reset test that starts from registers at X | bench_failures, reset_unknowns |
| model (command) | .op, .ac and .noise of the array at its frozen codes, the LO generator's phases and one TIA, put together by the model | nf_db, the model's conversion gain and every noise share |
| bias_loop | the bias block with the LNTA pair, C_AC, the mixers (LO0 held on) and the four TIAs, each of its three loops broken at its sense gate by double injection, in reset and at codes 0 and 1 | vcn_pm_deg, vcp_pm_deg, vmid_pm_deg, each loop's crossover and DC loop gain |
| lo_start | the LO generator with both mixers and the bias block on one supply, started three times from a ramp with the clock running and no initial condition (1 ns and 300 ns with the clock's levels following the supply, 10 ns with the clock at full level) | dead_runs, the starts whose last 10 ns do not show every phase rising once per 700 MHz period in the order LO0, LO90, LO180, LO270, and start_ns, the latest time after a ramp's end from which the phases come in order, a dead start counting as all 30 ns (`grovemix/lo_start.py`) |
| array_dc | operating point of the bias and the array with the branch's coupling, gate bias and R_DC, at the peak code and then at each of the eight frozen codes | window_margin_v, every LNTA output's level at every code, G_m,pk, RF load, n/p imbalance |
| lo_phases, bias_rails, gm_cell | block benches, held to no row | LO edges and gaps, rail ripple and shift, cell switching times and charge |

gm_cell probes nodes inside the schematic's cells, which the flat extracted array does not have, so in
`signoff/grovemix.toml` it runs only with `--schematic`. bias_loop takes every operating point by
ngspice's transient from power-up (`optran`), because at slow_cold gmin and source stepping both fail
on that deck and their attempts cost most of the run, and `signoff` notes this on every run. In the
slow_cold deck run by hand, the transient gave the same operating point as the usual sequence (VCN,
VCP, VMID and VCM equal to seven digits).
| array | .ac at 700 MHz at the eight frozen codes of both LNTAs, each output through C_AC into the mixer with its LO0 switches held on | sbr_db from the DFT fundamentals of the I and Q gains (array_iq_balance in `signoff/gm_array.toml`), gain and phase error |
| lo_skew, tia_gain | block benches for the mismatch samples | I/Q phase and gain error of the LO and the TIAs, and the sideband rejection each allows |

The measurement code is in `grovemix/measure.py`. A conversion gain is the amplitude of the real
combined output at the offset over the RF node's amplitude at the tone. The sideband rejection of a
carrier is its own output over its leak into the other carrier's output, both bins of the leak added
in power, at the same baseband frequency, and `sbr_db` is the worse carrier. `sir_db` is the worse
output's carrier over the largest other bin within ±25 MHz, DC excluded. `spur_db` is the worse output's
carrier over the largest bin within ±60 MHz that holds no carrier, with DC, the carrier and the other
carrier's two leak bins left out.

## Open items

Everything that is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints. The design review of the architecture and the project's own cases are in
`doc/design_review.rst`, and design failures met along the way are in `doc/failures/`.
