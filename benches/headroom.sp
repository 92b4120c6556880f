headroom: smallest vds - vdsat over the transconductor and OTA, integrating, inputs at 1.25 V, 1.30 V and 1.35 V

.param vin_cm=1.30
vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
xdd ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdy ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

rlo vss lo 50
rhi vdd hi 50
vip ips 0 {vin_cm}
vin ins 0 {vin_cm}
rip ips inp 1k
rin ins inn 1k
xgm vdd vss inp inn lo outp outn lo lo hi vbnr vbpr vbn vxref gm
* closed commutator switch
rcp outp vgp 300
rcn outn vgn 300
xota vdd vss vgp vgn vop von vbn vbp vbcn vbcp vxref lo hi ota
xcap vdd vss vgp vgn vop von lo hi hi lo lo intcap
cop vop vss 20f
con von vss 20f

.control
set num_threads=1
let worst = 10
foreach vcm 1.25 1.30 1.35
  alter vip dc = $vcm
  alter vin dc = $vcm
  op
  * signal-path devices; switches and logic are left out
  foreach d m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt m.xgm.xmt1.msky130_fd_pr__nfet_01v8 m.xgm.xmt2.msky130_fd_pr__nfet_01v8 m.xgm.xmlp.msky130_fd_pr__pfet_01v8_lvt m.xgm.xmln.msky130_fd_pr__pfet_01v8_lvt m.xgm.xmcp.msky130_fd_pr__pfet_01v8_lvt m.xgm.xmcn.msky130_fd_pr__pfet_01v8_lvt m.xgm.xfa1.msky130_fd_pr__nfet_01v8_lvt m.xgm.xfa2.msky130_fd_pr__nfet_01v8_lvt m.xgm.xfb1.msky130_fd_pr__nfet_01v8_lvt m.xgm.xfb2.msky130_fd_pr__nfet_01v8_lvt m.xgm.xfta.msky130_fd_pr__nfet_01v8 m.xgm.xftb.msky130_fd_pr__nfet_01v8 m.xgm.xmdx.msky130_fd_pr__pfet_01v8_lvt m.xgm.xmdy.msky130_fd_pr__pfet_01v8_lvt m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota.xmt.msky130_fd_pr__nfet_01v8 m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt m.xota.xm7.msky130_fd_pr__nfet_01v8 m.xota.xm8.msky130_fd_pr__nfet_01v8 m.xota.xm9.msky130_fd_pr__nfet_01v8 m.xota.xm10.msky130_fd_pr__nfet_01v8
    let margin = abs(@{$d}[vds]) - abs(@{$d}[vdsat])
    if margin < worst
      let worst = margin
      set worst_device = $d
      set worst_vcm = $vcm
    end
  end
end
let headroom_min_mv = worst*1000
echo "headroom_min_mv = $&headroom_min_mv"
echo "worst device: $worst_device at an input common mode of $worst_vcm V"
.endc
.end
