* BJT array, Q1 and eight Q2 units
.subckt bjt_array E1 E2 VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
