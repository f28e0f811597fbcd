# Clock domains of an example I/O macro, all synchronized with dfxtp_1 at the typical corner
chip = "io_macro"
target_years = 1000.0

# the macro is used twice on a board, and 10000 boards are in the field
[product]
chips = 2
products = 10000

[[domain]]
name = "core"
clock_mhz = 200.0
data_mhz = 20.0
chains = 16
stages = 2
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"

[[domain]]
name = "phy"
clock_mhz = 500.0
data_mhz = 125.0
chains = 32
stages = 3
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"

[[domain]]
name = "spi"
clock_mhz = 50.0
data_mhz = 12.5
chains = 8
stages = 2
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"

[[domain]]
name = "rtc"
clock_mhz = 10.0
data_mhz = 1.0
chains = 4
stages = 2
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
