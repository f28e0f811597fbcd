[[job]]
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"

[[job]]
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "ss_100C_1v60"
sections = [{ name = "release" }]
