* REFERENCE FRONT END
* A second shaper and buffer take the same step through their own 2 kOhm, follow the channel's
* clamp and setting, and carry the storage and delay-line capacitance with no switch in front.
* Their output is the buffered pulse without the kicks that the channel's buf takes at every
* phi1 edge and at the hold, so the capture benches read the pulse's peak and baseline here.
rin_ref in_s in_ref 2k
xref_shaper in_ref sh_ref xch.clamp_a xch.sel_sh_a vdd vss shaper
xref_buffer sh_ref buf_ref xch.vbp xch.pd_b vdd vss buffer
xref_store buf_ref vss cap_cmim w=18.2u l=18.2u
xref_wire buf_ref vss cparasitic c=130f
