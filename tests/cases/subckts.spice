* Made-up subcircuits for sifta.kit.read_subckt (not kit cells).
* W and L are written as the kit writes them (microns times 1e6 with a 'u' suffix),
* read back in um.

.subckt t_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A Y VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* port list continued on a second line, as some kit cells are written
.subckt t_long_ports A B VGND VNB VPB VPWR
+ Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a device without l
.subckt t_no_l A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u
.ends

* a line that is not a subcircuit device
.subckt t_not_device A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends

* a width that is not a number
.subckt t_bad_w A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=abc l=150000u
.ends

* a width with two decimal points
.subckt t_bad_w2 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.2.3u l=150000u
.ends
