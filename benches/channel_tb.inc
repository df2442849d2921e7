* CLOCKS
* Two-phase, non-overlapping, through the clock driver's output resistance.
vphi1 phi1_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3.9n 10n)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 3.9n 10n)
rphi2 phi2_s phi2 500

* STROBES
rpd pd_s pd 1k
rrst rst_s rst 1k
rsel sel_s sel_long 1k

* READOUT MUX INPUT
xmux vdd hold vdd vdd sg13_lv_pmos w=5u l=1u ng=1

