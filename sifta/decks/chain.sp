* sifta chain deck: {chain} at {config} (one deck a chain and corner; moved by alter)
.include {models}
{includes}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
{sources}
{instances}
{loads}
.options {options}
.temp {temp}
.save {saves}
.end
