* One res_xhigh_po_0p69 and one res_high_po_0p69 segment of 2.13 um, each carrying 2 uA, at -40, 27 and 125 C
* The model library is added by whoever runs the deck: combined or libs.tech/ngspice, section tt.

ixhigh 0 xhigh 2u
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.13
ihigh 0 high 2u
xhigh high 0 0 sky130_fd_pr__res_high_po_0p69 l=2.13

.control
set num_threads=1
option temp=-40
op
let xhigh_cold_ohm = v(xhigh) / 2u
let high_cold_ohm = v(high) / 2u
print xhigh_cold_ohm high_cold_ohm
option temp=27
op
let xhigh_room_ohm = v(xhigh) / 2u
let high_room_ohm = v(high) / 2u
print xhigh_room_ohm high_room_ohm
option temp=125
op
let xhigh_hot_ohm = v(xhigh) / 2u
let high_hot_ohm = v(high) / 2u
print xhigh_hot_ohm high_hot_ohm
.endc
.end
