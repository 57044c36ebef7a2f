* Trim select lines, static code
* Each line is a logic output of about 1.5 kohm and its routing, held at the decoded level of code.
.param code=32
vsh0 dh0 0 {vdd*(floor(code/8)==0)}
vsh1 dh1 0 {vdd*(floor(code/8)==1)}
vsh2 dh2 0 {vdd*(floor(code/8)==2)}
vsh3 dh3 0 {vdd*(floor(code/8)==3)}
vsh4 dh4 0 {vdd*(floor(code/8)==4)}
vsh5 dh5 0 {vdd*(floor(code/8)==5)}
vsh6 dh6 0 {vdd*(floor(code/8)==6)}
vsh7 dh7 0 {vdd*(floor(code/8)==7)}
vsl0 dl0 0 {vdd*(code-8*floor(code/8)==0)}
vsl1 dl1 0 {vdd*(code-8*floor(code/8)==1)}
vsl2 dl2 0 {vdd*(code-8*floor(code/8)==2)}
vsl3 dl3 0 {vdd*(code-8*floor(code/8)==3)}
vsl4 dl4 0 {vdd*(code-8*floor(code/8)==4)}
vsl5 dl5 0 {vdd*(code-8*floor(code/8)==5)}
vsl6 dl6 0 {vdd*(code-8*floor(code/8)==6)}
vsl7 dl7 0 {vdd*(code-8*floor(code/8)==7)}
rsh0 dh0 sel_hi0 1.5k
rsh1 dh1 sel_hi1 1.5k
rsh2 dh2 sel_hi2 1.5k
rsh3 dh3 sel_hi3 1.5k
rsh4 dh4 sel_hi4 1.5k
rsh5 dh5 sel_hi5 1.5k
rsh6 dh6 sel_hi6 1.5k
rsh7 dh7 sel_hi7 1.5k
rsl0 dl0 sel_lo0 1.5k
rsl1 dl1 sel_lo1 1.5k
rsl2 dl2 sel_lo2 1.5k
rsl3 dl3 sel_lo3 1.5k
rsl4 dl4 sel_lo4 1.5k
rsl5 dl5 sel_lo5 1.5k
rsl6 dl6 sel_lo6 1.5k
rsl7 dl7 sel_lo7 1.5k
csh0 sel_hi0 0 20f
csh1 sel_hi1 0 20f
csh2 sel_hi2 0 20f
csh3 sel_hi3 0 20f
csh4 sel_hi4 0 20f
csh5 sel_hi5 0 20f
csh6 sel_hi6 0 20f
csh7 sel_hi7 0 20f
csl0 sel_lo0 0 20f
csl1 sel_lo1 0 20f
csl2 sel_lo2 0 20f
csl3 sel_lo3 0 20f
csl4 sel_lo4 0 20f
csl5 sel_lo5 0 20f
csl6 sel_lo6 0 20f
csl7 sel_lo7 0 20f
