* stand-in kit cells

* Switches pull each output up from VPWR and down to VGND through rup and
* rdown, so the stand-ins draw supply current and need no models. Every
* switch turns at 0.8 V, the middle of the 1.60 V supply and near that of
* 1.80 V. The pins are in the kit's order.
.model standin_on sw vt=0.8 ron=1 roff=1e12

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y rup=2k rdown=2k
rup VPWR up {rup}
sup up Y VPWR A standin_on
sdown Y down A VGND standin_on
rdown down VGND {rdown}
cout Y VGND 2f
.ends

.subckt sky130_fd_sc_hd__nand4_1 A B C D VGND VNB VPB VPWR Y rup=2k rdown=2k
rup VPWR up {rup}
supa up Y VPWR A standin_on
supb up Y VPWR B standin_on
supc up Y VPWR C standin_on
supd up Y VPWR D standin_on
sdowna Y na A VGND standin_on
sdownb na nb B VGND standin_on
sdownc nb nc C VGND standin_on
sdownd nc down D VGND standin_on
rdown down VGND {rdown}
cout Y VGND 2f
.ends
