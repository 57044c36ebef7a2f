# stability: phase margin of the vmid follower's local loop

The stability row asks for 45 degrees on every feedback amplifier. The conveyors' X loops and the vmid
buffer's outer loop and preset loops meet it at tt. The local loop of the flipped voltage follower that
drives vmid does not.

## Attempt 1

The outer vmid loop first crossed at 90 MHz with 16 degrees. Its Miller capacitors were enlarged until it
crossed at 31 MHz with 67 degrees, and the follower's own compensation capacitor went from 2 to 6 um square.
The follower's local loop then showed 27.4 degrees running and 23.8 degrees during pre
(benches/blocks/vmid_buf_stability.sp, tt, schematic). A larger capacitor lowered the margin further,
because the ladder's load puts a pole near 40 MHz. Result: missed.
