* ota2_loop: ota2 loop gain in the hold and integrate networks
* ----------------------------------------------------------------------------
* ota2_loop.sp    ota2 loop gain, phase margin and gain
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Feedback networks
* ----------------------------------------------------------------------------

* Static clocks leave the common-mode feedback node with no DC path, so a
* servo through 1 GOhm sets the output common mode at VREF for the operating
* point. It is far below the band of interest and carries no differential
* signal.

* The DC paths feed back the differential output only and hold the summing
* nodes' common mode at VREF, as the reset's charge does in the loop. Tied
* straight to the outputs, they let ss at 0 C settle on a second operating
* point with the input pair off and every output near 0.4 V.

* P1: hold on Ch2, Cs2 and Cd2 tops shorted and off the summing nodes
.subckt hold VDD VSS VREF SUMP SUMN GP GN OUTP OUTN P1 P1B P2 P2B IBIAS
xdut    VDD VSS GP GN OUTP OUTN VREF IBIAS P1 P1B P2 P2B VSS VDD ota2
xchp    SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xchn    SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
bfbp    fbp   VSS   v = v(VREF) + (v(OUTN) - v(OUTP))/2
bfbn    fbn   VSS   v = v(VREF) + (v(OUTP) - v(OUTN))/2
rdcp    SUMP  fbp   10g
rdcn    SUMN  fbn   10g
csump   SUMP  VSS   15f
csumn   SUMN  VSS   15f
* comparator input, estimate
ccmpp   OUTP  VSS   20f
ccmpn   OUTN  VSS   20f
cwirep  OUTP  VSS   20f
cwiren  OUTN  VSS   20f
bsrv    srv   VSS   v = 0.6 + 300*((v(OUTP)+v(OUTN))/2 - v(VREF))
rsrv    srv   xdut.cmfb 1g
.ends hold

* P2: integrate, Cs2 and Cd2 bottoms at their P2 levels
.subckt integrate VDD VSS VREF SUMP SUMN GP GN OUTP OUTN P1 P1B P2 P2B IBIAS
xdut    VDD VSS GP GN OUTP OUTN VREF IBIAS P1 P1B P2 P2B VSS VDD ota2
xchp    SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xchn    SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
bfbp    fbp   VSS   v = v(VREF) + (v(OUTN) - v(OUTP))/2
bfbn    fbn   VSS   v = v(VREF) + (v(OUTP) - v(OUTN))/2
rdcp    SUMP  fbp   10g
rdcn    SUMN  fbn   10g
xcs2p   SUMP  VREF  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2n   SUMN  VREF  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd2p   SUMP  VREF  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2n   SUMN  VSS   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
csump   SUMP  VSS   15f
csumn   SUMN  VSS   15f
* comparator input, estimate
ccmpp   OUTP  VSS   20f
ccmpn   OUTN  VSS   20f
cwirep  OUTP  VSS   20f
cwiren  OUTN  VSS   20f
bsrv    srv   VSS   v = 0.6 + 300*((v(OUTP)+v(OUTN))/2 - v(VREF))
rsrv    srv   xdut.cmfb 1g
.ends integrate

* ----------------------------------------------------------------------------
* Supplies, reference and clocks
* ----------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vref    vrefs 0     {vref}
rref    vrefs vref  1k
xcref   vref  0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* phase 1 held
vh1     h1s   0     {vdd}
rh1     h1s   h1    1k
vh1b    h1bs  0     0
rh1b    h1bs  h1b   1k
vh2     h2s   0     0
rh2     h2s   h2    1k
vh2b    h2bs  0     {vdd}
rh2b    h2bs  h2b   1k

* phase 2 held
vi1     i1s   0     0
ri1     i1s   i1    1k
vi1b    i1bs  0     {vdd}
ri1b    i1bs  i1b   1k
vi2     i2s   0     {vdd}
ri2     i2s   i2    1k
vi2b    i2bs  0     0
ri2b    i2bs  i2b   1k

* ----------------------------------------------------------------------------
* Loops: centre, top and bottom of the swing in each phase
* ----------------------------------------------------------------------------

* The DC part of each probe offsets the gates from the summing nodes, which
* holds OUTP - OUTN at twice its value while the gates stay at VREF.
.param swing = 0.34

xa      vdd 0 vref sap san gap gan oap oan h1 h1b h2 h2b iba hold
xb      vdd 0 vref sbp sbn gbp gbn obp obn i1 i1b i2 i2b ibb integrate
xc      vdd 0 vref scp scn gcp gcn ocp ocn h1 h1b h2 h2b ibc hold
xd      vdd 0 vref sdp sdn gdp gdn odp odn h1 h1b h2 h2b ibd hold
xe      vdd 0 vref sep sen gep gen oep oen i1 i1b i2 i2b ibe integrate
xf      vdd 0 vref sfp sfn gfp gfn ofp ofn i1 i1b i2 i2b ibf integrate

* Tian probes: voltage in series with each gate, current into each summing node
vpa     gap   sap   dc 0        ac 0.5
vna     gan   san   dc 0        ac 0.5 180
ipa     0     sap   dc 0        ac 0
ina     0     san   dc 0        ac 0
vpb     gbp   sbp   dc 0        ac 0.5
vnb     gbn   sbn   dc 0        ac 0.5 180
ipb     0     sbp   dc 0        ac 0
inb     0     sbn   dc 0        ac 0
vpc     gcp   scp   dc {swing}  ac 0.5
vnc     gcn   scn   dc {-swing} ac 0.5 180
ipc     0     scp   dc 0        ac 0
inc     0     scn   dc 0        ac 0
vpd     gdp   sdp   dc {-swing} ac 0.5
vnd     gdn   sdn   dc {swing}  ac 0.5 180
ipd     0     sdp   dc 0        ac 0
ind     0     sdn   dc 0        ac 0
vpe     gep   sep   dc {swing}  ac 0.5
vne     gen   sen   dc {-swing} ac 0.5 180
ipe     0     sep   dc 0        ac 0
ine     0     sen   dc 0        ac 0
vpf     gfp   sfp   dc {-swing} ac 0.5
vnf     gfn   sfn   dc {swing}  ac 0.5 180
ipf     0     sfp   dc 0        ac 0
inf     0     sfn   dc 0        ac 0

* each OTA takes its reference from its own bias cell
xbiasa  vdd   0     nca   iba   bias
xbiasb  vdd   0     ncb   ibb   bias
xbiasc  vdd   0     ncc   ibc   bias
xbiasd  vdd   0     ncd   ibd   bias
xbiase  vdd   0     nce   ibe   bias
xbiasf  vdd   0     ncf   ibf   bias

.control
set num_threads=1

* voltage injection
ac dec 40 0.1 1g
let tva = -(v(sap)-v(san))/(v(gap)-v(gan))
let tvb = -(v(sbp)-v(sbn))/(v(gbp)-v(gbn))
let tvc = -(v(scp)-v(scn))/(v(gcp)-v(gcn))
let tvd = -(v(sdp)-v(sdn))/(v(gdp)-v(gdn))
let tve = -(v(sep)-v(sen))/(v(gep)-v(gen))
let tvf = -(v(sfp)-v(sfn))/(v(gfp)-v(gfn))
let ola = db((v(oap)-v(oan))/(v(gap)-v(gan)))
meas ac gbwa when ola=0 fall=1
let olb = db((v(obp)-v(obn))/(v(gbp)-v(gbn)))
meas ac gbwb when olb=0 fall=1
let olc = db((v(ocp)-v(ocn))/(v(gcp)-v(gcn)))
let old = db((v(odp)-v(odn))/(v(gdp)-v(gdn)))
let ole = db((v(oep)-v(oen))/(v(gep)-v(gen)))
let olf = db((v(ofp)-v(ofn))/(v(gfp)-v(gfn)))

* current injection
alter @vpa[acmag] = 0
alter @vna[acmag] = 0
alter @ipa[acmag] = 0.5
alter @ina[acmag] = 0.5
alter @ina[acphase] = 180
alter @vpb[acmag] = 0
alter @vnb[acmag] = 0
alter @ipb[acmag] = 0.5
alter @inb[acmag] = 0.5
alter @inb[acphase] = 180
alter @vpc[acmag] = 0
alter @vnc[acmag] = 0
alter @ipc[acmag] = 0.5
alter @inc[acmag] = 0.5
alter @inc[acphase] = 180
alter @vpd[acmag] = 0
alter @vnd[acmag] = 0
alter @ipd[acmag] = 0.5
alter @ind[acmag] = 0.5
alter @ind[acphase] = 180
alter @vpe[acmag] = 0
alter @vne[acmag] = 0
alter @ipe[acmag] = 0.5
alter @ine[acmag] = 0.5
alter @ine[acphase] = 180
alter @vpf[acmag] = 0
alter @vnf[acmag] = 0
alter @ipf[acmag] = 0.5
alter @inf[acmag] = 0.5
alter @inf[acphase] = 180
ac dec 40 0.1 1g

* loop gain from both injections
let iya = i(vna) - i(vpa)
let tia = -(iya - 1)/iya
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tdba = db(ta)
let tpha = 180/pi*cph(ta)
meas ac fua when tdba=0 fall=1
meas ac pha find tpha at=fua
let pma = 180 + pha
let iyb = i(vnb) - i(vpb)
let tib = -(iyb - 1)/iyb
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let tdbb = db(tb)
let tphb = 180/pi*cph(tb)
meas ac fub when tdbb=0 fall=1
meas ac phb find tphb at=fub
let pmb = 180 + phb
let iyc = i(vnc) - i(vpc)
let tic = -(iyc - 1)/iyc
let tc = (ac1.tvc*tic - 1)/(ac1.tvc + tic + 2)
let tdbc = db(tc)
let tphc = 180/pi*cph(tc)
meas ac fuc when tdbc=0 fall=1
meas ac phc find tphc at=fuc
let pmc = 180 + phc
let iyd = i(vnd) - i(vpd)
let tid = -(iyd - 1)/iyd
let td = (ac1.tvd*tid - 1)/(ac1.tvd + tid + 2)
let tdbd = db(td)
let tphd = 180/pi*cph(td)
meas ac fud when tdbd=0 fall=1
meas ac phd find tphd at=fud
let pmd = 180 + phd
let iye = i(vne) - i(vpe)
let tie = -(iye - 1)/iye
let te = (ac1.tve*tie - 1)/(ac1.tve + tie + 2)
let tdbe = db(te)
let tphe = 180/pi*cph(te)
meas ac fue when tdbe=0 fall=1
meas ac phe find tphe at=fue
let pme = 180 + phe
let iyf = i(vnf) - i(vpf)
let tif = -(iyf - 1)/iyf
let tf = (ac1.tvf*tif - 1)/(ac1.tvf + tif + 2)
let tdbf = db(tf)
let tphf = 180/pi*cph(tf)
meas ac fuf when tdbf=0 fall=1
meas ac phf find tphf at=fuf
let pmf = 180 + phf

* open-loop gain at 0.1 Hz, the lower of the two phases
let gain = ac1.ola[0]
let gainb = ac1.olb[0]
if gainb < gain
  let gain = gainb
end
let gbwa = ac1.gbwa/1e6
let gbwb = ac1.gbwb/1e6

* swing ends, the lower of the two phases
let swtop = pmc
if pme < swtop
  let swtop = pme
end
let swbot = pmd
if pmf < swbot
  let swbot = pmf
end
let gaintop = ac1.olc[0]
if ac1.ole[0] < gaintop
  let gaintop = ac1.ole[0]
end
let gainbot = ac1.old[0]
if ac1.olf[0] < gainbot
  let gainbot = ac1.olf[0]
end

echo "pm_deg = $&pma"
echo "pm_deg = $&pmb"
echo "gain_db = $&gain"
echo "gbw_mhz = $&gbwa"
echo "gbw_mhz = $&gbwb"
echo "pm_swing_deg = $&swtop"
echo "pm_swing_deg = $&swbot"
echo "gain_swing_db = $&gaintop"
echo "gain_swing_db = $&gainbot"
.endc

.end
