* two cells with the kit's pin names, for the controller netlist writer's tests
.subckt tinv A VGND VNB VPB VPWR Y
.ends tinv
.subckt tnand2 A B VGND VNB VPB VPWR Y
.ends tnand2
