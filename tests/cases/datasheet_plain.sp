plain  ota2 alone
xdut vdd 0 inp inn outp outn ota2
.end
