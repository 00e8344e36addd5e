* two gated-ground fingers, one each way round, and a diode, with hand-sized wiring
.subckt footer vgnd wake vss
X0 vgnd__a wake vss__a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 vss__b wake vgnd__b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 vgnd__c vgnd__c vss__c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R1 vgnd__a vgnd 10
R2 vgnd__b vgnd 30
R3 vgnd__c vgnd 5
R4 vss__a vss 20
R5 vss__b vss 20
R6 vss__c vss 1
C1 vgnd__a vss 1f
C2 vgnd__b wake 0.5f
C3 vgnd__c vss 0.5f
C4 wake vss 7f
.ends
