.. ==========================================================================
.. datasheet.rst  lodrift bridge modulator datasheet
.. ==========================================================================

====================================
lodrift bridge modulator datasheet
====================================

1 Description
=============

lodrift is a feed-forward, single-loop, second-order switched-capacitor
delta-sigma modulator for a pressure-sensor bridge on SKY130. It converts the
bridge's differential output into a 5-level bitstream at 1.024 MHz, with a
4 kHz signal band (OSR 128) and a full scale of +/-1.0 V differential, from
a 1.6 to 2.0 V supply over -40 to 85 C. The signal transfer is unity. Every
analog block is transistor-level SPICE on the PDK's devices, and every
capacitor is the PDK's MIM capacitor.

The first integrator is chopped at fs/2, which moves the offset and flicker
noise of its OTA out of the band. The offset that remains is cancelled by a
5-bit capacitive trim DAC at the first integrator's summing node, and a
calibration engine sets its code at every power-up with the input shorted.
Each calibration decision starts from cleared integrators and weights 128
outputs by a falling ramp, so the decision is an incremental-converter
estimate of the offset rather than the mean of a free-running loop. The part
needs no factory trim, and the trim follows drift from one power-up to the
next.

2 Block diagram
===============

The loop is shown below. The summer adds the input (feed-forward), x1 and x2,
and the quantizer's four comparators produce the thermometer code D[3:0],
which drives the four Cs1 units as the feedback DAC.

.. code-block:: text

               +----------------- u (feed-forward, 0.5) -----------------+
               |                                                         v
    INP/INN -->+--[int1: Cs1 4x500f, chop ota1]--x1--[int2: ota2]--x2--[summer: sumamp]--w--[quantizer 4 comps]--D[3:0]
     (bridge)  |     ^        ^ trimdac (5 b)     |                 ^        ^                     |
               |     |        |                   +----- 1.0 -------+        |                     |
               |     +----- DAC (4 units, VREFP/VREFN) <------------------------------------------+
    CAL_SHORT -+ (inputs to VCM)                                                         cal_engine (SV)
    CLK --> clkgen (phi1, phi1d, phi2, phi2d, latch, chopA/B)        IBIAS --> bias --> every amplifier

3 Pins
======

The modulator's pins are listed below. In a system the calibration engine
drives TRIM0 to TRIM4, RST_INT and CAL_SHORT.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.6 to 2.0 V
   * - CLK
     - input
     - 1.024 MHz sampling clock. phi1 follows CLK high.
   * - IBIAS
     - input
     - 10 uA bias current into a diode-connected NMOS
   * - VREFP, VREFN
     - input
     - DAC and quantizer reference, VDD/2 + 0.5 V and VDD/2 - 0.5 V
   * - INP, INN
     - input
     - differential input from the bridge
   * - TRIM0 to TRIM4
     - input
     - trim code, offset binary (TRIM4 is the MSB). It adds (code - 15.5)
       LSB to the input, so a higher code raises the output. The LSB is
       250 uV nominal.
   * - RST_INT
     - input
     - resets both integrators while high
   * - CAL_SHORT
     - input
     - samples VCM on both inputs in place of INP and INN while high
   * - D0 to D3
     - output
     - thermometer bitstream, y = (D0 + D1 + D2 + D3 - 2) x 0.5 V. It
       changes at most 15 ns after phi1 falls and is read at the next
       rising edge of CLK.

TRIM, RST_INT and CAL_SHORT must change just after a rising edge of CLK,
while int1 samples.

The calibration engine (SystemVerilog, module lodrift_cal) runs on CLK from
the same supply. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK
   * - rst_n
     - input
     - power-on reset, active low, asserted and released at any time. The
       release passes two registers on clk before the sequence starts.
   * - d[3:0]
     - input
     - D3 to D0 from the quantizer
   * - trim[4:0]
     - output
     - to TRIM4 to TRIM0, 16 (mid-scale) during reset
   * - rst_int
     - output
     - to RST_INT
   * - cal_short
     - output
     - to CAL_SHORT
   * - cal_done
     - output
     - high once the trim code is found

4 Operating conditions
======================

The modulator is specified under the conditions below. The testbenches
drive it through the source impedances listed.

.. list-table::
   :header-rows: 1
   :widths: 30 26 44

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 1.6 to 2.0 V
     - 1.8 V typical
   * - Temperature
     - -40 to 85 C
     - 27 C typical
   * - Clock CLK
     - 1.024 MHz
     - through 50 ohm with 2 ns edges
   * - Reference VREFP - VREFN
     - 1.0 V
     - centred on VDD/2, each side through 50 ohm
   * - Bias current IBIAS
     - 10 uA
     - into the pin
   * - Input source impedance
     - 2.5 kohm each input
     - bridge of four 5 kohm arms, excited by its own source at the VDD
       voltage
   * - Full scale
     - +/-1.0 V differential
     - 0 dBFS is a sine of this peak
   * - Signal band
     - 4 kHz
     - OSR 128

The figures of section 6 are taken at the four corners below, or at those
that a row names. Passives are the PDK's resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 20 28

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.6
     - -40
     - high
   * - ss_hot
     - ss
     - 1.6
     - 85
     - high
   * - ff_cold
     - ff
     - 2.0
     - -40
     - low

5 Calibration sequence
======================

While rst_n is low the engine holds RST_INT high, CAL_SHORT low and TRIM at
16, so both integrators start from reset when the supply comes up. The
release of rst_n is synchronised to CLK in two cycles, which keep the reset
levels. The engine then waits 32 cycles with the input shorted for the
amplifiers to start up. It then finds the trim code bit by bit from the MSB.

Each of the five decisions sets the trial bit on top of the bits already
kept, clears both integrators for one cycle with RST_INT, and then weights
the next 128 outputs by 127, 126, ... 0. The weighted sum S counts output
levels (D0 + D1 + D2 + D3 - 2), so S = 8128 u / 0.5 V for an input-referred
offset u. In the decision cycle the trial bit is kept when S <= 2, the sum
for half an LSB, and cleared otherwise. The error of this estimate is the
window term x2[128]/8128, under 31 uV. Because ota2 is not chopped, its
offset integrates in the window and reads as Vos2/63.5 of input offset.

The sequence is listed below. The outputs hold for the whole stage. In the
first start-up cycle, before the first rising edge of CLK, they still hold
their reset levels.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 28 12

   * - Stage
     - Cycles
     - RST_INT
     - CAL_SHORT
     - TRIM
     - CAL_DONE
   * - Reset (rst_n low)
     - any
     - high
     - low
     - 16
     - low
   * - Release synchroniser
     - 2
     - high
     - low
     - 16
     - low
   * - Start-up wait
     - 32
     - low
     - high
     - 16
     - low
   * - Clear, each decision
     - 1
     - high
     - high
     - kept bits and trial bit
     - low
   * - Ramp, each decision
     - 128
     - low
     - high
     - kept bits and trial bit
     - low
   * - Decision, each decision
     - 1
     - low
     - high
     - kept bits and trial bit
     - low
   * - Done
     - until reset
     - low
     - low
     - found code
     - high

Calibration takes 2 + 32 + 5 x 130 = 684 cycles from the release of rst_n
(668 us at 1.024 MHz), against the specification's 700 cycles. Every stage length is even, so each window
starts in the same chopper state. Afterwards the engine holds TRIM at the
found code, CAL_SHORT and RST_INT low and CAL_DONE high until the next
reset. An offset beyond the trim range leaves the code at 0 or 31.

6 Performance
=============

The table below gives, for each row of the specification and of the
project, the worst figure over the corners of section 4 in the CI run of
commit 6d7e199 and where that figure comes from (the model, the schematic or the extracted layout). The
drawn ota1 core is simulated as extracted from its layout with capacitance
only, and the other blocks as schematics with junction areas and estimated
wire loads.

.. include:: datasheet_rows.rst

Noise figures are estimates from .noise, because ngspice has no periodic
noise analysis. Model figures come from the real-number model with
parameters characterised from block simulations at the same corner and
seed. Supply power is that of the VDD pin alone. The bridge draws a further
0.65 mW at 1.8 V from its own excitation source.

7 Typical curves
================

.. figure:: spectrum_m6dbfs.png

   Model output spectrum of a -6 dBFS 1 kHz tone at tt, mismatch sample 1,
   from the model_sndr record of the CI run of commit 6d7e199.

The spectrum uses a 65536-point four-term Blackman-Harris window, so a tone
reads its level in dBFS and the noise is given in the window's 31.3 Hz noise
bandwidth.

.. figure:: sndr_vs_level.png

   Model SNDR in the 4 kHz band against input level, with the parameters
   and noise seed of the tt model_sndr run of the CI run of commit 6d7e199.

.. figure:: trim_transfer.png

   Input-referred offset of int1 at each trim code and each corner, from
   the trimdac runs of the CI run of commit 6d7e199.

.. figure:: settling.png

   Differential output of int1 in phi2 after a full DAC step at the corner
   of slowest settling, with its error from the final value and the 0.05%
   band, from the settle runs of the CI run of commit 6d7e199.

8 Layout
========

The ota1 core (OTA, input and output choppers and switched-capacitor
common-mode feedback) is drawn by a gdstk script in mirror image about a
vertical axis, with common-centroid input pairs, interdigitated current
sinks, dummies and a guard ring. Mirrored nets run on mirrored tracks with
the same neighbours, the pairs that cross the axis lie between VSS
shields, and the chopper clocks run below a shield, equally far from INP
and INN. The rest of the modulator is not drawn.

.. figure:: ota1_layout.png

   ota1 core layout.

The checks below are those of the ota1 sign-off configuration in the CI run
of commit 6d7e199.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - Area
     - 25,946 um^2 (172.63 um by 150.30 um)
   * - DRC
     - zero errors
   * - LVS
     - match, 207 transistors and 4 capacitors drawn, 75 devices once
       parallel fingers are merged, 16 ports
   * - Extraction
     - capacitance only, simulated in every bench that holds ota1
