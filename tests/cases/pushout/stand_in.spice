* Push-out stand-in flip-flop
* An ideal master-slave pair under the flip-flop's name and ports, for the
* push-out test's own checks: the master follows D through 100 ps while CLK is
* below 0.9 V, the slave follows the master through 100 ps while CLK is above
* it, and Q copies the slave, so the boundaries have a closed form
.subckt zpg_dff_d0q0_1 D CLK SLEEP Q VPWR VGND KAPWR KAGND VDDV VSSV VPB VNB
Smaster D master_in VGND CLK open_high
Rmaster master_in master 100k
Cmaster master VGND 1f
Emaster master_copy VGND master VGND 1
Sslave master_copy slave_in CLK VGND close_high
Rslave slave_in slave 100k
Cslave slave VGND 1f
Eq Q VGND slave VGND 1
.model open_high sw vt=-0.9 vh=0 ron=1 roff=1e15
.model close_high sw vt=0.9 vh=0 ron=1 roff=1e15
.ends
