* ==========================================================================
* quantizer.spice  four-comparator thermometer quantizer
* ==========================================================================

.subckt quantizer VDD VSS IBC0 IBC1 IBC2 IBC3 WP WN R3P R1P R1N R3N P1 P1B P2 P2B LAT STB
+ D0 D1 D2 D3 D0B D1B D2B D3B

* thresholds -0.375, -0.125, +0.125, +0.375 V
XC0 VDD VSS IBC0 WP WN R3N R3P P1 P1B P2 P2B LAT STB D0 D0B comparator
XC1 VDD VSS IBC1 WP WN R1N R1P P1 P1B P2 P2B LAT STB D1 D1B comparator
XC2 VDD VSS IBC2 WP WN R1P R1N P1 P1B P2 P2B LAT STB D2 D2B comparator
XC3 VDD VSS IBC3 WP WN R3P R3N P1 P1B P2 P2B LAT STB D3 D3B comparator

.ends quantizer
