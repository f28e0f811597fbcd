# the release section of dfxtp_1 at a fast and a slow operating point
[[job]]
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
sections = ["release"]

[[job]]
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "ss_100C_1v60"
sections = ["release"]
