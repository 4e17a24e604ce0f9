* ota2_noise: ota2 input-referred noise in the integrate network
* ----------------------------------------------------------------------------
* ota2_noise.sp    ota2 noise density, flicker corner and band
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so every figure here is an
* estimate from .noise with the phases held in P2. KLU gives wrong noise,
* so this deck keeps the default solver.

.param fstart   = 0.25
.param fband    = 500

.csparam fstart   = {fstart}
.csparam fband    = {fband}

* ----------------------------------------------------------------------------
* Integrate network
* ----------------------------------------------------------------------------

* The network of ota2_loop in P2. Its DC paths, the common-mode servo and
* every bench source resistor are noiseless (noisy=0), so that only ota2
* and its bias cell make noise.
* The servo is held within the rails. Unbounded, it drove ota2's feedback
* node below VSS at slow_cold, which turned on the open refresh switch and
* pulled the sink bias down, and the operating point settled with both
* outputs at 0.6 V.
.subckt integrate VDD VSS VREF SUMP SUMN GP GN OUTP OUTN P1 P1B P2 P2B IBIAS
xdut    VDD VSS GP GN OUTP OUTN VREF IBIAS P1 P1B P2 P2B VSS VDD ota2
xchp    SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xchn    SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
bfbp    fbp   VSS   v = v(VREF) + (v(OUTN) - v(OUTP))/2
bfbn    fbn   VSS   v = v(VREF) + (v(OUTP) - v(OUTN))/2
rdcp    SUMP  fbp   10g  noisy=0
rdcn    SUMN  fbn   10g  noisy=0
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
bsrv    srv   VSS   v = max(0, min(v(VDD), 0.6 + 300*((v(OUTP)+v(OUTN))/2 - v(VREF))))
rsrv    srv   xdut.cmfb 1g  noisy=0
.ends integrate

* ----------------------------------------------------------------------------
* Supplies, reference and phases
* ----------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vref    vrefs 0     {vref}
rref    vrefs vref  1k  noisy=0
xcref   vref  0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* P2 held
vi1     i1s   0     0
ri1     i1s   i1    1k  noisy=0
vi1b    i1bs  0     {vdd}
ri1b    i1bs  i1b   1k  noisy=0
vi2     i2s   0     {vdd}
ri2     i2s   i2    1k  noisy=0
vi2b    i2bs  0     0
ri2b    i2bs  i2b   1k  noisy=0

* ----------------------------------------------------------------------------
* OTA and its input source
* ----------------------------------------------------------------------------

* The source in series with one gate refers the output noise to the OTA's
* differential input.
xint    vdd 0 vref sump sumn gp gn outp outn i1 i1b i2 i2b ib integrate
vin     gp    sump  dc 0  ac 1
vtie    gn    sumn  0
xbias   vdd   0     nc    ib    bias

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Spectrum, band and resistor summary
* ----------------------------------------------------------------------------

noise v(outp,outn) vin dec 20 0.1 10meg
noise v(outp,outn) vin dec 50 $&fstart $&fband
noise v(outp,outn) vin dec 1 1e3 1e4 1
setplot noise1
let density = noise1.inoise_spectrum
let freq = noise1.frequency
let n = length(density)
if n lt 100
  echo "ota2_noise: no noise spectrum"
  quit 1
end

* thermal floor, the lowest density from 100 kHz to 1 MHz
let thermal = -1
let ftherm = -1
let k = 0
while k lt n
  if freq[k] ge 1e5 and freq[k] le 1e6
    if thermal lt 0 or density[k] lt thermal
      let thermal = density[k]
      let ftherm = freq[k]
    end
  end
  let k = k + 1
end
if thermal le 0
  echo "ota2_noise: thermal floor not read"
  quit 1
end

* flicker corner, the last frequency below the floor where the power is twice it
let corner = -1
let k = n - 1
while k gt 0
  let above = density[k-1]^2 - 2*thermal^2
  let below = density[k]^2 - 2*thermal^2
  if freq[k] le ftherm and above gt 0 and below le 0
    let corner = freq[k-1] + (freq[k] - freq[k-1])*above/(above - below)
    break
  end
  let k = k - 1
end
if corner le 0
  echo "ota2_noise: flicker corner not found"
  quit 1
end

* ----------------------------------------------------------------------------
* Band and poly resistor noise
* ----------------------------------------------------------------------------

let band = noise4.inoise_total
if band le 0
  echo "ota2_noise: band total not read"
  quit 1
end

* The bias cell's res_high_po must show thermal noise, which some resistor
* models of the kit lose in ngspice.
let polynoise = noise6.inoise_total_r.xbias.xrb.rbody_thermal
if polynoise le 0
  echo "ota2_noise: the poly resistor shows no noise"
  quit 1
end

let thermal_nv = thermal*1e9
let ftherm_khz = ftherm/1e3
let corner_khz = corner/1e3
let band_uv = band*1e6
let poly_nv = polynoise*1e9
echo "* estimates from .noise with the phases held in P2, referred to the OTA input"
echo "* thermal floor at $&ftherm_khz kHz, band from $&fstart to $&fband Hz"
echo "* bias resistor noise in 1 to 10 kHz, referred to the input: $&poly_nv nV"
echo "thermal_estimate_nv = $&thermal_nv"
echo "flicker_corner_estimate_khz = $&corner_khz"
echo "band_estimate_uv = $&band_uv"
rusage all
.endc

.end
