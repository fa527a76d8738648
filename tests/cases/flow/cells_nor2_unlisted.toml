[[cell]]
name = "sky130_fd_sc_hd__tapvpwrvgnd_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__or2b_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__conb_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__dlxtn_1"
schematic = ""
parasitics = "c"
