* sifta arc deck: {cell} at {config} (one deck a cell and corner; moved by alter)
.include {models}
.include {cell_file}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
{sources}
X1 {ports} {cell}
{loads}
{tristate}
.options {options}
.temp {temp}
.save {saves}
.end
