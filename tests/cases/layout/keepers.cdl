* keeper forms for the keeper reader's tests
.SUBCKT single D Y VGND VNB VPB VPWR
XKEEP D Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=2.10
.ENDS single

.SUBCKT at_supply D Y VGND VNB VPB VPWR
XKEEPS K Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL D VGND K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS at_supply

.SUBCKT at_node D Y VGND VNB VPB VPWR
XKEEPS D Y K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL K VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS at_node

.SUBCKT both D Y VGND VNB VPB VPWR
XKEEP D Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=2.10
XKEEPS K Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL D VGND K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS both

.SUBCKT half D Y VGND VNB VPB VPWR
XKEEPS D Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
.ENDS half

.SUBCKT unequal D Y VGND VNB VPB VPWR
XKEEPS K Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL D VGND K VPB sky130_fd_pr__pfet_01v8_hvt W=0.52 L=1.80
.ENDS unequal

.SUBCKT gated D Y VGND VNB VPB VPWR
XKEEPS K Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL D Y K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS gated

.SUBCKT floating D Y VGND VNB VPB VPWR
XKEEPS K Y D VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL D VGND K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS floating

.SUBCKT apart D Y VGND VNB VPB VPWR
XKEEPS K Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL D VGND M VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS apart

.SUBCKT rails D1 D0 Y1 Y0 VGND VNB VPB VPWR
XKEEPS1 D1 Y1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL1 K1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
XKEEPS0 D0 Y0 K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL0 K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
.ENDS rails

.SUBCKT uneven_rails D1 D0 Y1 Y0 VGND VNB VPB VPWR
XKEEPS1 D1 Y1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL1 K1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
XKEEPS0 D0 Y0 K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL0 K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.85
.ENDS uneven_rails

.SUBCKT fine D Y VGND VNB VPB VPWR
XKEEPS D Y K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL K VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.135
.ENDS fine
