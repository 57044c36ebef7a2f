* Trim select lines that move from code_a to code_b at tmove
* Each line is a logic output of about 1.5 kohm and its routing, as in sel_static.inc, and steps in 0.5 ns.
.param code_a=32 code_b=16 tmove=8u
vsh0 dh0 0 pwl(0 {vdd*(floor(code_a/8)==0)} {tmove} {vdd*(floor(code_a/8)==0)} {tmove+0.5n} {vdd*(floor(code_b/8)==0)})
rsh0 dh0 sel_hi0 1.5k
csh0 sel_hi0 0 20f
vsh1 dh1 0 pwl(0 {vdd*(floor(code_a/8)==1)} {tmove} {vdd*(floor(code_a/8)==1)} {tmove+0.5n} {vdd*(floor(code_b/8)==1)})
rsh1 dh1 sel_hi1 1.5k
csh1 sel_hi1 0 20f
vsh2 dh2 0 pwl(0 {vdd*(floor(code_a/8)==2)} {tmove} {vdd*(floor(code_a/8)==2)} {tmove+0.5n} {vdd*(floor(code_b/8)==2)})
rsh2 dh2 sel_hi2 1.5k
csh2 sel_hi2 0 20f
vsh3 dh3 0 pwl(0 {vdd*(floor(code_a/8)==3)} {tmove} {vdd*(floor(code_a/8)==3)} {tmove+0.5n} {vdd*(floor(code_b/8)==3)})
rsh3 dh3 sel_hi3 1.5k
csh3 sel_hi3 0 20f
vsh4 dh4 0 pwl(0 {vdd*(floor(code_a/8)==4)} {tmove} {vdd*(floor(code_a/8)==4)} {tmove+0.5n} {vdd*(floor(code_b/8)==4)})
rsh4 dh4 sel_hi4 1.5k
csh4 sel_hi4 0 20f
vsh5 dh5 0 pwl(0 {vdd*(floor(code_a/8)==5)} {tmove} {vdd*(floor(code_a/8)==5)} {tmove+0.5n} {vdd*(floor(code_b/8)==5)})
rsh5 dh5 sel_hi5 1.5k
csh5 sel_hi5 0 20f
vsh6 dh6 0 pwl(0 {vdd*(floor(code_a/8)==6)} {tmove} {vdd*(floor(code_a/8)==6)} {tmove+0.5n} {vdd*(floor(code_b/8)==6)})
rsh6 dh6 sel_hi6 1.5k
csh6 sel_hi6 0 20f
vsh7 dh7 0 pwl(0 {vdd*(floor(code_a/8)==7)} {tmove} {vdd*(floor(code_a/8)==7)} {tmove+0.5n} {vdd*(floor(code_b/8)==7)})
rsh7 dh7 sel_hi7 1.5k
csh7 sel_hi7 0 20f
vsl0 dl0 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==0)} {tmove} {vdd*(code_a-8*floor(code_a/8)==0)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==0)})
rsl0 dl0 sel_lo0 1.5k
csl0 sel_lo0 0 20f
vsl1 dl1 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==1)} {tmove} {vdd*(code_a-8*floor(code_a/8)==1)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==1)})
rsl1 dl1 sel_lo1 1.5k
csl1 sel_lo1 0 20f
vsl2 dl2 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==2)} {tmove} {vdd*(code_a-8*floor(code_a/8)==2)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==2)})
rsl2 dl2 sel_lo2 1.5k
csl2 sel_lo2 0 20f
vsl3 dl3 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==3)} {tmove} {vdd*(code_a-8*floor(code_a/8)==3)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==3)})
rsl3 dl3 sel_lo3 1.5k
csl3 sel_lo3 0 20f
vsl4 dl4 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==4)} {tmove} {vdd*(code_a-8*floor(code_a/8)==4)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==4)})
rsl4 dl4 sel_lo4 1.5k
csl4 sel_lo4 0 20f
vsl5 dl5 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==5)} {tmove} {vdd*(code_a-8*floor(code_a/8)==5)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==5)})
rsl5 dl5 sel_lo5 1.5k
csl5 sel_lo5 0 20f
vsl6 dl6 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==6)} {tmove} {vdd*(code_a-8*floor(code_a/8)==6)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==6)})
rsl6 dl6 sel_lo6 1.5k
csl6 sel_lo6 0 20f
vsl7 dl7 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==7)} {tmove} {vdd*(code_a-8*floor(code_a/8)==7)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==7)})
rsl7 dl7 sel_lo7 1.5k
csl7 sel_lo7 0 20f
