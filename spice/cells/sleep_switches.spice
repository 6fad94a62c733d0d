* ------------------------------------------------------------------------------
* sleep_switches.spice    Rail switches and switched bleed
* ------------------------------------------------------------------------------

.subckt sleep_switches VDD VSS sw_on reg_en vm vsl

* switch gate drive
* first stage sized for the 100 um header gate
Xdrv1_n  sw_on_b  sw_on    VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xdrv1_p  sw_on_b  sw_on    VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xdrv2_n  foot_g   sw_on_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xdrv2_p  foot_g   sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* footer switch, 12 x 5 um
* 13 ohm at tt keeps a 16-bit read under 50 mV of VSL rise. At L = 0.15 um the
* nfet leaks about 14 pA/um at ff, 125 C and 0.3 V, far below the bleed.
Xfoot0   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot1   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot2   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot3   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot4   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot5   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot6   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot7   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot8   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot9   vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot10  vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xfoot11  vsl  foot_g  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58

* header switch, 20 x 5 um
* L = 0.25 um because the pfet at 0.15 um leaks 18 nA/um at ff, 125 C and
* 1.98 V, which would exceed the bleed at this width.
Xhead0   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead1   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead2   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead3   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead4   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead5   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead6   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead7   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead8   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead9   vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead10  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead11  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead12  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead13  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead14  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead15  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead16  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead17  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead18  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xhead19  vm  sw_on_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=5  l=0.25  ad=1.45  as=1.45  pd=10.58  ps=10.58

* bleed gate drive
Xdrv3_n  reg_en_b  reg_en    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xdrv3_p  reg_en_b  reg_en    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xdrv4_n  bleed_g   reg_en_b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xdrv4_p  bleed_g   reg_en_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* bleed, 4 x 100 kohm
* 995 ohm/um plus 960 ohm of ends at tt for the 0.35 um body
Xbleed0    vm      bleed1   VSS  sky130_fd_pr__res_high_po_0p35  l=99.54
Xbleed1    bleed1  bleed2   VSS  sky130_fd_pr__res_high_po_0p35  l=99.54
Xbleed2    bleed2  bleed3   VSS  sky130_fd_pr__res_high_po_0p35  l=99.54
Xbleed3    bleed3  bleed4   VSS  sky130_fd_pr__res_high_po_0p35  l=99.54
* switch on the low side, where the gate sees about 1.3 V
Xbleed_sw  bleed4  bleed_g  vsl  VSS                             sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends sleep_switches
