weirtrim power-down current
.include cells.inc
.include macro.inc
.include sel_static.inc

* hold en low for the whole run
.param ten=1

.tran 1n 3u
.meas tran idd_avg avg i(vsup) from=2u to=3u
.meas tran ibias_avg avg i(vib) from=2u to=3u
.meas tran isel_avg avg par('-(i(vsh0)+i(vsh1)+i(vsh2)+i(vsh3)+i(vsh4)+i(vsh5)+i(vsh6)+i(vsh7)+i(vsl0)+i(vsl1)+i(vsl2)+i(vsl3)+i(vsl4)+i(vsl5)+i(vsl6)+i(vsl7))') from=2u to=3u
.meas tran ipd_na param='(-idd_avg + ibias_avg + isel_avg)*1e9'
.meas tran ibias_pin_na param='ibias_avg*1e9'
.end
