* ----------------------------------------------------------------------------
* clockgen.spice    non-overlapping phases and reset buffers
* ----------------------------------------------------------------------------

.subckt clockgen VDD VSS CLK RSTINT P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE RST RSTB

* Clock input
xclkb  CLK    VSS VSS VDD VDD clk_b  sky130_fd_sc_hd__clkinv_1 $ one light load for the bench source
xclkt  clk_b  VSS VSS VDD VDD clk_t  sky130_fd_sc_hd__clkinv_1 $ restores the sense for the P2 gate

* Cross-coupled NOR pair
xnor1  clk_b p2_fb VSS VSS VDD VDD p1_n sky130_fd_sc_hd__nor2_1 $ drives three inverters only
xnor2  clk_t p1_fb VSS VSS VDD VDD p2_n sky130_fd_sc_hd__nor2_1 $ drives three inverters only

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------

* Phase outputs
xp1a   p1_n   VSS VSS VDD VDD p1_a   sky130_fd_sc_hd__inv_1 $ drives P1 and STROBE stages
xp1    p1_a   VSS VSS VDD VDD P1     sky130_fd_sc_hd__inv_2 $ 100 fF of switch gates in 1 ns
xp1b   p1_n   VSS VSS VDD VDD P1B    sky130_fd_sc_hd__inv_2 $ as P1
xstb   p1_a   VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_1 $ one comparator clock input

* Bottom-plate delay
xp1s   p1_n   VSS VSS VDD VDD p1_sd  sky130_fd_sc_hd__inv_1 $ drives the RC only
* 51 kOhm and 50 fF put P1D about 2 ns after P1
xr1s   p1_sd  p1_sr VSS sky130_fd_pr__res_high_po_0p35 l=45
xc1s   p1_sr  VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xp1dn  p1_sr  VSS VSS VDD VDD p1_dn  sky130_fd_sc_hd__inv_1 $ small input keeps the crowbar on the slow ramp low
xp1dnb p1_dn  VSS VSS VDD VDD p1_dnb sky130_fd_sc_hd__inv_1 $ drives P1D and the long RC
xp1d   p1_dnb VSS VSS VDD VDD P1D    sky130_fd_sc_hd__inv_2 $ as P1
xp1db  p1_dn  VSS VSS VDD VDD P1DB   sky130_fd_sc_hd__inv_2 $ as P1

* Non-overlap delay
* 240 kOhm and 100 fF set most of the 17 ns between the phases
xr1l   p1_dnb p1_lr VSS sky130_fd_pr__res_high_po_0p35 l=215
xc1l   p1_lr  VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xp1f   p1_lr  VSS VSS VDD VDD p1_fb  sky130_fd_sc_hd__inv_1 $ one NOR input

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------

* Phase outputs
xp2a   p2_n   VSS VSS VDD VDD p2_a   sky130_fd_sc_hd__inv_1 $ drives the P2 stage
xp2    p2_a   VSS VSS VDD VDD P2     sky130_fd_sc_hd__inv_2 $ as P1
xp2b   p2_n   VSS VSS VDD VDD P2B    sky130_fd_sc_hd__inv_2 $ as P1

* Bottom-plate delay
xp2s   p2_n   VSS VSS VDD VDD p2_sd  sky130_fd_sc_hd__inv_1 $ drives the RC only
xr2s   p2_sd  p2_sr VSS sky130_fd_pr__res_high_po_0p35 l=45 $ as phase 1
xc2s   p2_sr  VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as phase 1
xp2dn  p2_sr  VSS VSS VDD VDD p2_dn  sky130_fd_sc_hd__inv_1 $ as phase 1
xp2dnb p2_dn  VSS VSS VDD VDD p2_dnb sky130_fd_sc_hd__inv_1 $ as phase 1
xp2d   p2_dnb VSS VSS VDD VDD P2D    sky130_fd_sc_hd__inv_2 $ as P1
xp2db  p2_dn  VSS VSS VDD VDD P2DB   sky130_fd_sc_hd__inv_2 $ as P1

* Non-overlap delay
xr2l   p2_dnb p2_lr VSS sky130_fd_pr__res_high_po_0p35 l=215 $ as phase 1
xc2l   p2_lr  VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as phase 1
xp2f   p2_lr  VSS VSS VDD VDD p2_fb  sky130_fd_sc_hd__inv_1 $ one NOR input

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* RSTINT falls about 2 ns before P2D on the same rising edge. The reset is
* therefore held by its own output until a delayed copy of P2D has fallen, as
* hold = RSTINT | (hold & P2D). It sets at once with RSTINT, and in a
* conversion its low output on A1 blocks the pull-down, so P2D cannot set it.

* Release delay
* The hold and its buffers alone follow P2D by a few tenths of a nanosecond.
* The hold reads P2D through the bottom-plate RC instead, which keeps the
* release clear of the DAC switches at every corner.
xrps   P2D    VSS VSS VDD VDD rst_ps  sky130_fd_sc_hd__inv_1 $ drives the RC only
xrpr   rst_ps rst_pr VSS sky130_fd_pr__res_high_po_0p35 l=45 $ as the bottom-plate delay
xrpc   rst_pr VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as the bottom-plate delay
xrpd   rst_pr VSS VSS VDD VDD rst_p2d sky130_fd_sc_hd__inv_1 $ small input keeps the crowbar on the slow ramp low

* Set-dominant hold and buffers
xhold  hold   rst_p2d RSTINT VSS VSS VDD VDD hold sky130_fd_sc_hd__a21o_1 $ its own output on A1 closes the loop
xrsta  hold   VSS VSS VDD VDD rst_a  sky130_fd_sc_hd__inv_1 $ keeps the RST load off the hold
xrst   rst_a  VSS VSS VDD VDD RST    sky130_fd_sc_hd__inv_2 $ reset switch gates of both integrators
xrstb  hold   VSS VSS VDD VDD RSTB   sky130_fd_sc_hd__inv_2 $ as RST

* Wire loads (estimates)
cw1  clk_b  VSS 2f
cw2  clk_t  VSS 2f
cw3  p1_n   VSS 3f
cw4  p2_n   VSS 3f
cw5  p1_a   VSS 2f
cw6  p2_a   VSS 2f
cw7  p1_sd  VSS 2f
cw8  p2_sd  VSS 2f
cw9  p1_dn  VSS 2f
cw10 p2_dn  VSS 2f
cw11 p1_dnb VSS 2f
cw12 p2_dnb VSS 2f
cw13 p1_fb  VSS 3f
cw14 p2_fb  VSS 3f
cw15 rst_a  VSS 1f
cw16 rst_ps  VSS 2f
cw17 rst_p2d VSS 2f
cw18 hold    VSS 3f

.ends clockgen
