<!-- ======================================================================
     README.md  lodrift bridge modulator
     ====================================================================== -->

# lodrift

lodrift is a chopper-stabilized, feed-forward, second-order switched-capacitor
delta-sigma modulator on SKY130 for a pressure-sensor bridge. It turns the
bridge's differential output into a 5-level bitstream at 1.024 MHz (OSR 128,
4 kHz band, full scale +/-1.0 V differential) from a 1.6 to 2.0 V supply over
-40 to 85 C. The first integrator is chopped at fs/2, and a 5-bit capacitive
trim DAC at its summing node cancels the residual offset. Every block is
hand-written SPICE on the kit's devices, sized from gm/ID tables that
`tools/gmid.py` builds from ngspice sweeps.

```
            +-------------------- u (feed-forward) -------------------+
            |                                                         v
 INP/INN -->+--[int1: Cs1 4x500f, chopped ota1]--x1--[int2: ota2]--x2--[summer: sumamp]--w--[quantizer, 4 comparators]--D[3:0]
  (bridge)  |     ^        ^ trimdac (5 b)      |                 ^        ^                          |
            |     |        |                    +-----------------+--------+                          |
            |     +----- DAC (4 units to VREFP/VREFN) <-----------------------------------------------+
 CAL_SHORT -+ (inputs to VCM)
 CLK --> clkgen (phi1, phi1d, phi2, phi2d, latch strobes, chopper clocks)  IBIAS --> bias --> every amplifier
```

## 1 Results

The table below gives the worst figure over the four corners (tt, ss_cold,
ss_hot, ff_cold) of each row. The model rows and the rows of the
calibration engine come from the CI run of commit 58897f8, which ended in
an error on one seed of offset_trimmed_mc (see below), and the other rows
from the CI run of commit 52dc766 (signoff 1.6c), whose transistor figures
the later run repeated. The drawn ota1 core is simulated as
extracted from its layout with capacitance only, in every bench that holds
it (settle, stab_ota1, noise_ota1, trimdac, trim_reach, dcmean). Every other
block is schematic with junction areas and estimated wire loads. The
limits are the specification's, apart from the project's own rows from
dc_mean_offlevel down.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| dr (model, -60 dBFS tone plus 60 dB) | at least 86 dB (92 stretch) | 95.49 dB | tt | model |
| sndr (model, -6 dBFS, ten seeds a corner) | at least 72 dB (80 stretch) | 84.08 dB | ss_hot, seed 10 | model |
| offset_trimmed (model with the engine) | at most 300 uV | 91.55 uV | ss_cold | model |
| offset_trimmed_mc (20 seeds, ss_cold) | at most 300 uV | 144.96 uV | seed 5 | model, targeted run of 6c038c9 |
| cal_cycles | at most 700 cycles | 684 cycles | every corner | model |
| model_agreement (+0.5 and +0.35 FS) | at most 1 %FS | 0.39 %FS | ss_hot, +0.5 FS | model against transistors |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | Icarus | RTL |
| logic setup and hold slack (slow and fast, 5% derate) | at least 0 ns | 97.75 ns, 0.103 ns | flow | routed |
| logic_route | 0 violations | 0 | flow | routed |
| settling (full DAC step to 0.05%) | at most 400 ns | 213 ns | ss_hot | extracted |
| trim_monotonic (smallest step) | at least 0 uV | 238.0 uV | ff_cold | extracted |
| trim_span (each side of zero) | at least 3.5 mV | 3.887 mV | ff_cold | extracted |
| trim_step (largest step) | at most 400 uV | 316.0 uV | ss_cold | extracted |
| offset_untrimmed (printed) | none | -87.9 uV | ff_cold | extracted |
| dc_mean (-0.5, 0, +0.5 FS) | at most 2 %FS | 0.39 %FS | ff_cold, +0.5 FS | extracted |
| dc_transfer_tt (+/-0.25, +/-0.75 FS) | at most 2 %FS | 0 %FS | tt | extracted |
| power (VDD pin, tt) | at most 1.1 mW | 0.531 mW | tt | extracted |
| startup (common modes within 50 mV) | at most 32 cycles | 18 cycles | ff_cold, +0.5 FS | extracted |
| pm_ota1, pm_ota1_cm | at least 60, 45 deg | 83.7, 86.1 deg | ff_cold | extracted |
| pm_ota2, pm_ota2_cm | at least 60, 45 deg | 70.5, 91.8 deg | ss_hot | schematic |
| pm_sum, pm_sum_cm | at least 60, 45 deg | 84.6, 53.5 deg | ff_cold, ss_cold | schematic |
| dc_mean_offlevel (0.35 FS) | at most 2 %FS | 0.16 %FS | every corner | extracted |
| clock_nonoverlap | at least 20 ns | 20.4 ns | ff_cold | schematic |
| clock_delayed_lag | at least 3 ns | 5.9 ns | ff_cold | schematic |
| clock_chop_gap | at least 0 ns | 0.58 ns | ff_cold | schematic |
| cmp_errors (thresholds +/-5 mV, overload) | 0 | 0 | all corners | schematic |
| cmp_delay (strobe to bitstream) | at most 15 ns | 1.14 ns | ss_cold | schematic |
| gm_ota1 | at least 160 uS | 187.0 uS | ss_hot | extracted |
| gain_ota1, gain_ota2, gain_sum | at least 60, 50, 50 dB | 65.3, 73.7, 62.6 dB | ss_hot, ff_cold, ss_hot | extracted, schematic, schematic |
| noise_ota1 (sum of three estimates from .noise) | at most 120 uV^2 | 79.0 uV^2 | ss_hot | extracted |
| offset_ota2 (one sigma, 20 seeds) | at most 1 mV | 0.71 mV | ss_cold | schematic |
| trim_reach (20 seeds) | at least 2 LSB | 14.0 LSB | ss_cold | extracted |
| switch_settling (time constants in 468 ns) | at least 10 | 42 | ss_cold | schematic |

The drawn core passes DRC with zero errors and matches its schematic in
LVS (142 transistors and 4 capacitors drawn, 75 devices once netgen
merges parallel fingers, 16 ports). Its area is 20,983 um^2. The layout is shown in
`doc/ota1_layout.png`, made by `make plots`.

Supply power is that of the IP's VDD pin. The bridge has its own
excitation source and draws a further 0.65 mW at 1.8 V. Noise figures are
estimates from .noise, because ngspice has no periodic noise analysis.

In the CI run of commit 58897f8 one of the twenty seeds of
offset_trimmed_mc gave no value, because the characterisation read ota2's
bandwidth from a gain crossing that this seed's sweep did not have. Commit
6c038c9 reads the gain-bandwidth product instead, and `signoff sim` of the
calib bench over the same twenty seeds gave the figure in the table. The
whole CI was not run again on that commit. The datasheet is
`doc/datasheet.rst`.

Rows of the specification that are not met are listed in
`signoff/pending`, which CI prints.

## 2 Use

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Icarus
Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
`signoff`, and Python 3 with numpy, pytest, gdstk and matplotlib. This runs
the whole modulator at the typical corner on a bridge input of 0.35 of full
scale, prints the 128-cycle mean (`mean_y`), its error and the model's
difference from it (`model_diff_pct`), and writes the model's spectrum of a
-6 dBFS tone to `build/run/spectrum_m6dbfs.png`:

    make run VIN=0.35

This builds the tables, runs the Python tests and the whole sign-off, and is
the command that CI runs:

    make check

## 3 Sign-off

The project needs `signoff`, which judges every row of the specification
from the benches in `benches/` and the configuration in
`signoff/lodrift.toml`. Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: clkgen, bias, ota1, trimdac, ota2, sumamp, comparator, ladder, and the parents int1, int2, summer, quantizer, modulator |
| `benches/` | ngspice decks and their post scripts, and the command benches of the model, the calibration engine and the flow |
| `model/` | real-number SystemVerilog model of the loop, its testbenches, and `characterise.py` with its short block decks, which writes the model's parameters at a corner and seed |
| `rtl/` | calibration engine, synthesisable SystemVerilog |
| `tb/` | self-checking Icarus bench of the engine around the model, and its reset test |
| `flow/` | the PDK's stock OpenROAD flow (ORFS, sky130hd) for the engine, slow and fast corners with a 5% derate |
| `layout/` | gdstk script that draws the ota1 core from its netlist (`make gds`) |
| `tools/` | gm/ID tables, the measurements that the benches use (bitstream, trim, FFT and SNDR), the CPU table of a sign-off run, the datasheet plots and performance table, and the layout picture (`make plots`, with KLayout's Python module) |
| `tests/` | pytest of the measurement code, its input cases and the planted faults |
| `signoff/` | sign-off configurations (modulator, drawn ota1 core, crossings), the locked limits and the pending list |
| `doc/` | datasheet with its plots, design review table, failure log and verification record |

Capacitors named `CW...` are estimated wire loads, not designed parts. In
clkgen and the comparator they also stand for the drain diffusion that the
kit's cell netlists leave out. The wiring inside the drawn ota1 core comes
from its extraction instead.

`make crossings` runs the shortest bench of each block at the crossings of
the supply, temperature and passive ranges, outside CI.
