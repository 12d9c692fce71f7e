* block with the drawn core and a schematic trim DAC
.subckt block VDD VSS INP INN OUTP OUTN
xa VDD VSS INP INN OUTP OUTN
+ ota1
xt VDD VSS OUTP OUTN trimdac w=1   $ trim
.ends block
