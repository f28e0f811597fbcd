job = ["sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"]
