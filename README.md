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
 CLK --> clkgen (phi1, phi1d, phi2, phi2d, latch, chopper clocks)     IBIAS --> bias --> every amplifier
```

## 1 Results

The table below gives the worst figure over the four corners (tt, ss_cold,
ss_hot, ff_cold) of each row that is built, from the run named beside it.
Every figure is from the schematic with junction areas and estimated wire
loads. No layout has been drawn and no mismatch has been run yet.

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

## 2 Use

On a fresh machine with ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` on the path, this runs the whole modulator at the typical corner
on a bridge input of 0.35 of full scale and prints the 128-cycle mean
(`mean_y`) and its error:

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
| `benches/` | ngspice decks and their post scripts |
| `tools/` | gm/ID tables and the measurements that the post scripts use |
| `tests/` | pytest of the measurement code, its input cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and failure log |

Capacitors named `CW...` in the parent blocks are estimated wire loads, not
designed parts, and go when the block is extracted from its layout.
