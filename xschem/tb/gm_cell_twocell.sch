v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {gm_cell static linearity of two cells in a loop} 60 -100 0 0 0.4 0.4 {}
T {Bloop sets vout so that the feedback cell xfb carries the current of the input cell xdut; tanh holds it within 2 V} 60 -60 0 0 0.25 0.25 {}
T {m2_offset (V) raises the threshold of M2 of the input cell; it stays 0 but for the tests} 60 -30 0 0 0.25 0.25 {}
N 80 130 80 160 {lab=GND}
N 80 40 80 70 {lab=vdd}
N 220 30 220 50 {lab=vdd}
N 220 110 220 120 {lab=vbn}
N 220 120 220 140 {lab=vbn}
N 160 120 220 120 {lab=vbn}
N 160 120 160 170 {lab=vbn}
N 160 170 180 170 {lab=vbn}
N 220 120 300 120 {lab=vbn}
N 220 170 300 170 {lab=GND}
N 220 200 220 230 {lab=GND}
N 380 80 380 110 {lab=cm}
N 380 170 380 200 {lab=GND}
N 500 80 500 110 {lab=vin}
N 500 170 500 200 {lab=GND}
N 660 80 660 110 {lab=inp1}
N 660 170 660 200 {lab=cm}
N 580 120 620 120 {lab=vin}
N 580 160 620 160 {lab=GND}
N 840 80 840 110 {lab=inn1}
N 840 170 840 200 {lab=cm}
N 760 120 800 120 {lab=vin}
N 760 160 800 160 {lab=GND}
N 940 120 980 120 {lab=inp1}
N 940 140 980 140 {lab=inn1}
N 940 160 980 160 {lab=vbn}
N 1140 120 1180 120 {lab=outp1}
N 1140 160 1180 160 {lab=outn1}
N 1060 200 1060 230 {lab=GND}
N 1260 80 1260 110 {lab=outp1}
N 1260 170 1260 200 {lab=GND}
N 1380 80 1380 110 {lab=outn1}
N 1380 170 1380 200 {lab=GND}
N 500 340 500 370 {lab=vout}
N 500 430 500 460 {lab=GND}
N 660 340 660 370 {lab=inp2}
N 660 430 660 460 {lab=cm}
N 580 380 620 380 {lab=vout}
N 580 420 620 420 {lab=GND}
N 840 340 840 370 {lab=inn2}
N 840 430 840 460 {lab=cm}
N 760 380 800 380 {lab=vout}
N 760 420 800 420 {lab=GND}
N 940 380 980 380 {lab=inp2}
N 940 400 980 400 {lab=inn2}
N 940 420 980 420 {lab=vbn}
N 1140 380 1180 380 {lab=outp2}
N 1140 420 1180 420 {lab=outn2}
N 1060 460 1060 490 {lab=GND}
N 1260 340 1260 370 {lab=outp2}
N 1260 430 1260 460 {lab=GND}
N 1380 340 1380 370 {lab=outn2}
N 1380 430 1380 460 {lab=GND}
C {vsource.sym} 80 100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {isource.sym} 220 80 0 0 {name=Iref value=\{itail\}}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 170 0 0 {name=Mbias
l=3u
w=1200u
ng=240
model=sg13_hv_nmos
spiceprefix=X
}
C {vsource.sym} 380 140 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {vsource.sym} 500 140 0 0 {name=Vin value=0 savecurrent=false}
C {vcvs.sym} 660 140 0 0 {name=Eip value=0.5}
C {vcvs.sym} 840 140 0 0 {name=Ein value=-0.5}
C {gm_cell.sym} 1060 140 0 0 {name=xdut}
C {vsource.sym} 1260 140 0 0 {name=Vdp1 value=\{vdd-0.9\} savecurrent=false}
C {vsource.sym} 1380 140 0 0 {name=Vdn1 value=\{vdd-0.9\} savecurrent=false}
C {asrc.sym} 500 400 0 0 {name=Bloop function="v = 2*tanh(5e9*(i(Vdn1) - i(Vdp1) - i(Vdn2) + i(Vdp2)))"}
C {vcvs.sym} 660 400 0 0 {name=Efp value=0.5}
C {vcvs.sym} 840 400 0 0 {name=Efn value=-0.5}
C {gm_cell.sym} 1060 400 0 0 {name=xfb}
C {vsource.sym} 1260 400 0 0 {name=Vdp2 value=\{vdd-0.9\} savecurrent=false}
C {vsource.sym} 1380 400 0 0 {name=Vdn2 value=\{vdd-0.9\} savecurrent=false}
C {gnd.sym} 80 160 0 0 {name=l1 lab=GND}
C {gnd.sym} 220 230 0 0 {name=l2 lab=GND}
C {gnd.sym} 380 200 0 0 {name=l3 lab=GND}
C {gnd.sym} 500 200 0 0 {name=l4 lab=GND}
C {gnd.sym} 1060 230 0 0 {name=l5 lab=GND}
C {gnd.sym} 1260 200 0 0 {name=l6 lab=GND}
C {gnd.sym} 1380 200 0 0 {name=l7 lab=GND}
C {gnd.sym} 500 460 0 0 {name=l8 lab=GND}
C {gnd.sym} 1060 490 0 0 {name=l9 lab=GND}
C {gnd.sym} 1260 460 0 0 {name=l10 lab=GND}
C {gnd.sym} 1380 460 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 80 40 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} 300 120 0 1 {name=p3 lab=vbn}
C {lab_pin.sym} 300 170 0 1 {name=p4 lab=GND}
C {lab_pin.sym} 380 80 0 0 {name=p5 lab=cm}
C {lab_pin.sym} 500 80 0 0 {name=p6 lab=vin}
C {lab_pin.sym} 660 80 0 0 {name=p7 lab=inp1}
C {lab_pin.sym} 660 200 0 0 {name=p8 lab=cm}
C {lab_pin.sym} 580 120 0 0 {name=p9 lab=vin}
C {lab_pin.sym} 580 160 0 0 {name=p10 lab=GND}
C {lab_pin.sym} 840 80 0 0 {name=p11 lab=inn1}
C {lab_pin.sym} 840 200 0 0 {name=p12 lab=cm}
C {lab_pin.sym} 760 120 0 0 {name=p13 lab=vin}
C {lab_pin.sym} 760 160 0 0 {name=p14 lab=GND}
C {lab_pin.sym} 940 120 0 0 {name=p15 lab=inp1}
C {lab_pin.sym} 940 140 0 0 {name=p16 lab=inn1}
C {lab_pin.sym} 940 160 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} 1180 120 0 1 {name=p18 lab=outp1}
C {lab_pin.sym} 1180 160 0 1 {name=p19 lab=outn1}
C {lab_pin.sym} 1260 80 0 0 {name=p20 lab=outp1}
C {lab_pin.sym} 1380 80 0 0 {name=p21 lab=outn1}
C {lab_pin.sym} 500 340 0 0 {name=p22 lab=vout}
C {lab_pin.sym} 660 340 0 0 {name=p23 lab=inp2}
C {lab_pin.sym} 660 460 0 0 {name=p24 lab=cm}
C {lab_pin.sym} 580 380 0 0 {name=p25 lab=vout}
C {lab_pin.sym} 580 420 0 0 {name=p26 lab=GND}
C {lab_pin.sym} 840 340 0 0 {name=p27 lab=inn2}
C {lab_pin.sym} 840 460 0 0 {name=p28 lab=cm}
C {lab_pin.sym} 760 380 0 0 {name=p29 lab=vout}
C {lab_pin.sym} 760 420 0 0 {name=p30 lab=GND}
C {lab_pin.sym} 940 380 0 0 {name=p31 lab=inp2}
C {lab_pin.sym} 940 400 0 0 {name=p32 lab=inn2}
C {lab_pin.sym} 940 420 0 0 {name=p33 lab=vbn}
C {lab_pin.sym} 1180 380 0 1 {name=p34 lab=outp2}
C {lab_pin.sym} 1180 420 0 1 {name=p35 lab=outn2}
C {lab_pin.sym} 1260 340 0 0 {name=p36 lab=outp2}
C {lab_pin.sym} 1380 340 0 0 {name=p37 lab=outn2}
C {param.sym} 60 560 0 0 {name=itail value=itail=0.0001}
C {code_shown.sym} 60 620 0 0 {name=control only_toplevel=false value="
.param vcm=1.65
.param m2_offset=0
.csparam m2_offset=\{m2_offset\}
.options reltol=1e-7 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
if m2_offset <> 0
  alter @n.xdut.xm2.nsg13_hv_nmos[delvto] = $&m2_offset
end
dc Vin -1 1.0025 0.005

* loop check: the current error as an input voltage, at most 10 uV
let input = i(Vdn1) - i(Vdp1)
let feedback = i(Vdn2) - i(Vdp2)
let slope = deriv(input)
if vecmin(slope) <= 0
  echo Error: the input cell has no gain within the sweep, so the loop is open
end
let residual_uv = 1e6*vecmax(abs((input - feedback)/slope))
print residual_uv
if residual_uv > 10
  echo Error: the two-cell loop does not settle, its residual reaches $&residual_uv uV
end

* vout at vin = sin(wt), 64 points over a period, linear between the sweep points
let grid = v(vin)
let output = v(vout)
let points = length(grid)
let step = (grid[points - 1] - grid[0])/(points - 1)
let samples = 64
let phase = 2*pi*vector(samples)/samples
let waveform = vector(samples)
let index = 0
while index < samples
  let position = (sin(phase[index]) - grid[0])/step
  let low = floor(position)
  if low > points - 2
    let low = points - 2
  end
  let weight = position - low
  let waveform[index] = (1 - weight)*output[low] + weight*output[low + 1]
  let index = index + 1
end

* harmonics 2 to 9 against the fundamental
let cosine = 2*mean(waveform*cos(phase))
let sine = 2*mean(waveform*sin(phase))
let fundamental = sqrt(cosine*cosine + sine*sine)
let power = 0
let harmonic = 2
while harmonic <= 9
  let cosine = 2*mean(waveform*cos(harmonic*phase))
  let sine = 2*mean(waveform*sin(harmonic*phase))
  let power = power + cosine*cosine + sine*sine
  let harmonic = harmonic + 1
end
let thd_pct = 100*sqrt(power)/fundamental
let thd_db = 20*log10(sqrt(power)/fundamental)
let gain_db = 20*log10(fundamental)
print thd_pct
print thd_db
print gain_db
.endc
"}
