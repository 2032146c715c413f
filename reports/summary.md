# Characterisation summary

Generated from the cell reports (reports/<cell>.md; method there). One row per cell, the kit hd cell of the same function and drive below it where one was measured (extracted by Magic from the kit GDS in the same run). All figures pex (extracted with parasitics), first data path, tt unless stated: VM (mV); VM range over the five corners (mV); sigma(VM) from the mismatch Monte Carlo (mV); min noise margin = the smallest MR0 or MR1 over every path and corner (mV); tp = (tpHL + tpLH)/2 at FO4 with a 10 ps input edge (ps); energy = the energy per output transition in that same bench and run, the mean of the output's rise and fall: 1.8 V x the charge the cell under test alone draws through VPWR and VPB, the charge of its output and load capacitance included (fJ; the cell report's energy table); area = width in sites x 0.46 um x row height (2.38 um ours, 2.72 um hd).

| cell | sites | area um2 | VM | VM range | sigma VM | min NM | tp FO4 | energy |
|---|---|---|---|---|---|---|---|---|
| vetrama__buf_1 | 3 | 3.28 | 863 | 770 to 955 | 28.7 | 746 | 109.0 | 24.11 |
| &nbsp;&nbsp;sky130_fd_sc_hd__buf_1 | 3 | 3.75 | 803 | 710 to 902 | 25.8 | 698 | 117.3 | 22.51 |
| vetrama__buf_2 | 4 | 4.38 | 863 | 770 to 955 | 28.5 | 745 | 95.3 | 28.57 |
| vetrama__buf_4 | 6 | 6.57 | 863 | 770 to 955 | 27.4 | 745 | 109.9 | 37.65 |
| vetrama__conb_1 | 3 | 3.28 | tie cell: HI 1800 mV, LO 0 mV | | | | | |
| vetrama__ebufn_1 | 7 | 7.66 | 866 | 773 to 958 | 26.4 | 746 | 165.8 | 24.15 |
| &nbsp;&nbsp;sky130_fd_sc_hd__ebufn_1 | 8 | 10.01 | 807 | 698 to 921 | 33.6 | 686 | 185.8 | 24.87 |
| vetrama__ebufn_2 | 9 | 9.85 | 867 | 774 to 959 | 27.6 | 746 | 120.8 | 28.10 |
| vetrama__ebufn_4 | 14 | 15.33 | 866 | 773 to 958 | 27.2 | 745 | 127.3 | 37.46 |
| vetrama__einvn_1 | 5 | 5.47 | 858 | 761 to 953 | 25.6 | 623 | 126.7 | 18.54 |
| &nbsp;&nbsp;sky130_fd_sc_hd__einvn_1 | 5 | 6.26 | 790 | 706 to 879 | 21.4 | 602 | 153.5 | 23.64 |
| vetrama__einvn_2 | 7 | 7.66 | 855 | 759 to 951 | 19.7 | 620 | 120.0 | 31.90 |
| vetrama__einvn_4 | 12 | 13.14 | 854 | 757 to 950 | 12.6 | 619 | 130.8 | 64.83 |
| vetrama__einvp_1 | 5 | 5.47 | 857 | 761 to 953 | 25.9 | 623 | 127.0 | 18.51 |
| &nbsp;&nbsp;sky130_fd_sc_hd__einvp_1 | 5 | 6.26 | 791 | 708 to 880 | 18.4 | 602 | 151.7 | 23.59 |
| vetrama__einvp_2 | 7 | 7.66 | 855 | 759 to 951 | 19.2 | 620 | 120.0 | 31.87 |
| vetrama__einvp_4 | 12 | 13.14 | 858 | 761 to 954 | 13.3 | 622 | 122.0 | 64.17 |
| vetrama__inv_1 | 3 | 3.28 | 865 | 772 to 958 | 24.0 | 634 | 64.0 | 17.48 |
| &nbsp;&nbsp;sky130_fd_sc_hd__inv_1 | 3 | 3.75 | 797 | 715 to 884 | 19.0 | 611 | 72.4 | 20.94 |
| vetrama__inv_2 | 3 | 3.28 | 865 | 772 to 957 | 16.9 | 633 | 60.0 | 32.21 |
| vetrama__inv_4 | 5 | 5.47 | 865 | 772 to 958 | 12.0 | 633 | 61.5 | 63.74 |
| vetrama__mux2_1 | 10 | 10.95 | 864 | 771 to 957 | 27.9 | 733 | 171.5 | 29.54 |
| &nbsp;&nbsp;sky130_fd_sc_hd__mux2_1 | 9 | 11.26 | 774 | 652 to 901 | 36.8 | 642 | 228.1 | 25.76 |
| vetrama__mux2_2 | 11 | 12.04 | 865 | 772 to 958 | 27.8 | 737 | 152.0 | 32.83 |
| vetrama__mux2_4 | 13 | 14.23 | 864 | 770 to 956 | 26.5 | 733 | 185.1 | 44.05 |
| vetrama__mux2i_1 | 9 | 9.85 | 864 | 771 to 956 | 26.2 | 632 | 204.6 | 50.25 |
| &nbsp;&nbsp;sky130_fd_sc_hd__mux2i_1 | 8 | 10.01 | 791 | 708 to 880 | 19.6 | 603 | 150.0 | 23.25 |
| vetrama__mux2i_2 | 9 | 9.85 | 865 | 772 to 957 | 18.1 | 632 | 136.9 | 60.28 |
| vetrama__mux2i_4 | 12 | 13.14 | 864 | 771 to 956 | 13.7 | 632 | 136.6 | 91.29 |
| vetrama__mux2t_1 | 9 | 9.85 | 828 | 714 to 941 | 29.0 | 701 | 187.5 | 22.97 |
| &nbsp;&nbsp;sky130_fd_sc_hd__mux2_1 | 9 | 11.26 | 774 | 652 to 901 | 36.8 | 642 | 228.1 | 25.76 |
| vetrama__mux2t_2 | 10 | 10.95 | 856 | 754 to 959 | 26.0 | 736 | 175.9 | 31.06 |
| vetrama__mux2t_4 | 12 | 13.14 | 859 | 762 to 955 | 29.9 | 736 | 205.3 | 47.54 |

## Run time

- run of 2026-12-17 16:57 UTC: 32 cells (ours and hd) characterised in 418 s wall and 1132 ngspice CPU s, 3 parallel ngspice processes on 8 cores, load average 13.2 from other work when it started (full benches: 5 corners, 200 Monte Carlo samples)
<!-- vetrama-char inputs=580b9a6e1415520e body=afd6d32e36233211 -->
