R1 ladder resistance at every code
.include ../../cells/r1_ladder.spice
.include ../sel_static.inc

vsup vdd 0 {vdd}
vmid vmid 0 0.6
itest 0 top 10u
xdut top vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder

.control
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  let r1 = (v(top) - 0.6) / 10u
  echo "r1_code$&index = $&r1"
  let index = index + 1
end
.endc
.end
