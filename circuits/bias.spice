* ==========================================================================
* bias.spice  bench current mirrored to every amplifier
* ==========================================================================
* Each output sinks its current from the diode of the block that it
* feeds, and that block builds its own gate and cascode levels.

.subckt bias VSS IBIAS IB1 IB2 IBS IBC0 IBC1 IBC2 IBC3

* input diode, two units
XD1  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5 uA a unit, gm/ID 12, L = 2 for 1% copies
XD2  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs, two units each
XO1A IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ota1
XO1B IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2A IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ota2
XO2B IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOSA IBS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sumamp
XOSB IBS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOC0 IBC0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ comparators, one unit (5 uA) each
XOC1 IBC1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOC2 IBC2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOC3 IBC3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
