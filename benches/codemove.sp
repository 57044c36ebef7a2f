weirtrim clock through the trim search's first move, from code 32 to 16 and to 48
.include cells.inc
.include macro.inc
.include sel_move.inc

* The search's first trial is code 32, and its second is 16 or 48 by the count at 32. The select lines move
* 8 us after en, and the run goes on for 32 us, well into the second trial's hold of 16 reference cycles.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.n1)
foreach code 16 48
  alterparam code_b = $code
  reset
  tran 0.1n 40u 0 0.5n
  wrdata move_$code v(clk) v(xdut.n1)
  destroy all
end
.endc
.end
