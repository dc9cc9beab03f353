# the routed logic as a CDL netlist with its fill and tap cells, for the macro's LVS
read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl -include_fillers $::env(NETLIST)
