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
ss_hot, ff_cold) of each row, from the CI run of commit 6d7e199 on a fresh
clone. The drawn ota1 core is simulated as extracted from its layout with
capacitance only, in every bench that holds it (settle, stab_ota1,
noise_ota1, trimdac, trim_reach, dcmean). Every other block is schematic
with junction areas and estimated wire loads. The limits are the
specification's, apart from the project's own rows from the 0.35 FS mean
down.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Dynamic range in 4 kHz, model | at least 86 dB | 93.606 dB | ss_hot | model |
| Dynamic range in 4 kHz, model (stretch) | at least 92 dB (stretch) | 93.606 dB | ss_hot | model |
| SNDR, -6 dBFS 1 kHz tone, ten mismatch seeds, model | at least 72 dB | 84.124 dB | tt sample 2 | model |
| SNDR, -6 dBFS 1 kHz tone, model (stretch) | at least 80 dB (stretch) | 84.124 dB | tt sample 2 | model |
| Input-referred offset after power-up trim, model with calibration logic | at most 300 uV | 160.22 uV | ss_hot | model |
| Offset after trim, twenty mismatch seeds at 1.6 V, ss, -40 C, model | at most 300 uV | 190.73 uV | ss_cold sample 18 | model |
| Clock cycles from reset release to calibration done, model with calibration logic | at most 700 cycles | 684 cycles | tt | model |
| Model against transistors, 128-cycle DC mean difference, same run, at an output level and between levels | at most 1 %FS | 0.3906 %FS | tt vin=0.5 | model against transistors (ota1 extracted, rest schematic) |
| First-integrator OTA settles a full DAC step to 0.05% | at most 400 ns | 211.72 ns | ss_hot | ota1 extracted, rest schematic |
| Trim DAC smallest step over 32 codes, input-referred (monotonic) | at least 0 uV | 257.42 uV | ff_cold | ota1 extracted, rest schematic |
| Trim DAC span each side of zero, input-referred | at least 3.5 mV | 3.9971 mV | ff_cold | ota1 extracted, rest schematic |
| Trim DAC largest step, input-referred | at most 400 uV | 317.85 uV | ss_hot | ota1 extracted, rest schematic |
| Untrimmed input-referred offset, printed | none | 6.64 uV | tt | ota1 extracted, rest schematic |
| 128-cycle output mean against DC input, whole modulator on transistors | at most 2 %FS | 0.3906 %FS | tt vin=-0.5 | ota1 extracted, rest schematic |
| 128-cycle output mean over the input range at typical, transistors | at most 2 %FS | 0.3906 %FS | tt vin=0.25 | ota1 extracted, rest schematic |
| Supply power at typical, whole modulator on transistors | at most 1.1 mW | 0.53399 mW | tt vin=0.5 | ota1 extracted, rest schematic |
| Cycles from supply up to every amplifier's output common mode within 50 mV | at most 32 cycles | 16 cycles | ff_cold vin=-0.5 | ota1 extracted, rest schematic |
| First-integrator loop phase margin, differential | at least 60 deg | 75.852 deg | ff_cold | ota1 extracted, rest schematic |
| First-integrator common-mode loop phase margin | at least 45 deg | 85.355 deg | tt | ota1 extracted, rest schematic |
| Second-integrator loop phase margin, differential | at least 60 deg | 70.453 deg | ss_hot | schematic |
| Second-integrator common-mode loop phase margin | at least 45 deg | 91.807 deg | ss_hot | schematic |
| Summing-amplifier loop phase margin, differential | at least 60 deg | 84.616 deg | ff_cold | schematic |
| Summing-amplifier common-mode loop phase margin | at least 45 deg | 53.542 deg | ss_cold | schematic |
| Self-checking calibration bench around the model, failures | at most 0 | 0 | tt | RTL in Icarus |
| Outputs unknown after reset in Icarus | at most 0 | 0 | tt | RTL in Icarus |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 97.745 ns | tt | routed layout |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1031 ns | tt | routed layout |
| Violations after detailed routing of the calibration logic | at most 0 | 0 | tt | routed layout |
| 128-cycle output mean at 0.35 FS, away from every output level and threshold | at most 2 %FS | 0.1563 %FS | tt vin=0.35 | ota1 extracted, rest schematic |
| Non-overlap of phi1 and phi2 | at least 20 ns | 22.274 ns | ff_cold | schematic |
| Lag of the bottom-plate phase phi1d behind phi1 | at least 3 ns | 5.774 ns | ff_cold | schematic |
| Gap between the chopper clocks, positive when they never overlap | at least 0 ns | 0.508 ns | ff_cold | schematic |
| Wrong comparator decisions at each threshold +/-5 mV and at +/-0.6 V overload | at most 0 | 0 | tt | schematic |
| Latch strobe to settled bitstream, worst comparator | at most 15 ns | 1.877 ns | ss_cold | schematic |
| ota1 input-pair transconductance, sets the settling bandwidth | at least 160 uS | 186.96 uS | ss_hot | ota1 extracted, rest schematic |
| ota1 DC gain, the lower of balance and 0.5 V differential output | at least 60 dB | 62.785 dB | ss_hot | ota1 extracted, rest schematic |
| Untrimmed input-referred offset of the extracted core at typical, no mismatch | at least -20 uV, at most 20 uV | 6.64 uV | tt | ota1 extracted, rest schematic |
| ota1 in-band input noise, sum of three estimates from .noise | at most 120 uV^2 | 93.842 uV^2 | ss_hot | ota1 extracted, rest schematic |
| Margin by which trim codes 0 and 31 bracket int1's offset, every one of 20 fixed mismatch seeds | at least 2 LSB | 14.663 LSB | ss_cold sample 10 | ota1 extracted, rest schematic |
| ota2 DC gain | at least 50 dB | 73.743 dB | ff_cold | schematic |
| ota2 input offset, one sigma over 20 fixed seeds of the kit's mismatch, at the corner of least overdrive | at most 1 mV | 0.71469 mV | ss_cold, sigma of 20 samples | schematic |
| Summing amplifier DC gain | at least 50 dB | 62.619 dB | ss_hot | schematic |
| Time constants of the slowest mid-rail switch and its load in 468 ns, 0.3 to 1.3 V | at least 10 tau | 37.594 tau | ss_cold | schematic |

The drawn core passes DRC with zero errors and matches its schematic in
LVS (207 transistors and 4 capacitors drawn, 75 devices once netgen
merges parallel fingers, 16 ports). It is drawn in mirror image about a
vertical axis, 172.63 um by 150.30 um, and its area is 25,946 um^2. The layout is shown in
`doc/ota1_layout.png`, made by `make plots`.

Supply power is that of the IP's VDD pin. The bridge has its own
excitation source and draws a further 0.65 mW at 1.8 V. Noise figures are
estimates from .noise, because ngspice has no periodic noise analysis.

The datasheet is `doc/datasheet.rst`.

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
