* One res_xhigh_po_0p69 segment of 2.13 um with 1 V across, at -40, 27 and 125 C
* The model library is added by whoever runs the deck: combined or libs.tech/ngspice, section tt.

vr top 0 1
xr top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.13

.control
set num_threads=1
option temp=-40
op
print -1 / i(vr)
option temp=27
op
print -1 / i(vr)
option temp=125
op
print -1 / i(vr)
.endc
.end
