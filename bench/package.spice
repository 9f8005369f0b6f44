* OTTRA package rails

* One rail of the 16-lane bank, board to die: the driver bank's vdd and vss and
* the receiver's vddt each get one instance. It is the bank's whole path, so a
* bench connects the chip node to every lane on that rail (the designed lane and
* the 15 bench-source lanes), which then share its current and its droop. Never
* give each lane its own instance, because that hides the in-phase droop.
.subckt pkg_rail board chip
Rpkg board mid 10m
Lpkg mid chip 50p
.ends pkg_rail
