* top deck with one relative and one absolute include
.include part.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
x1 a b leaf
.end
