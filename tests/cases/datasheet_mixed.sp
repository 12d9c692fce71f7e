mixed  int1 network around the drawn core
.include datasheet_block.spice
xdut vdd 0 inp inn outp outn block
.end
