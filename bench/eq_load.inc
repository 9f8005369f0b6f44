* Equaliser load: the lane's slicers and their wire

.include build/netlist/rx_slicer.spice

* The four slicer lines and the wire are those of rx_lane, so the load follows the lane.
* At any moment two slicers evaluate and two precharge, so CKD and CKE are held low
* and CKDB and CKEB high, each from the slicers' own supply.
.subckt eq_load cmbp cmbn vdd_rx vss
vckd ckd vss 0
vcke cke vss 0
vckdb ckdb vdd_rx 0
vckeb ckeb vdd_rx 0

xwire_cmbp cmbp vss cparasitic C=10f
xwire_cmbn cmbn vss cparasitic C=10f
xslice_d0 cmbp cmbn ckd ckdb sd0 vdd_rx vss rx_slicer
xslice_d1 cmbp cmbn ckdb ckd sd1 vdd_rx vss rx_slicer
xslice_e0 cmbp cmbn cke ckeb se0 vdd_rx vss rx_slicer
xslice_e1 cmbp cmbn ckeb cke se1 vdd_rx vss rx_slicer
.ends eq_load
