* a buffer whose output differs from its input only in case
.subckt domain VRAIL VSS CLK Q
Xclock CLK VSS VSS VRAIL VRAIL clk sky130_fd_sc_hd__clkbuf_4
Xbit tree d0 VSS VSS VRAIL VRAIL Q sky130_fd_sc_hd__dfxtp_1
Cclk clk VSS 12f
.ends domain
Vsupply Supply 0 1.8
Rsupply supply vdd 0.5
.control
let Vdd = 1
.endc
