gm/ID table of nfet_01v8 at one length and bias

* device: nf fingers of 5 um, 0.29 um diffusion, source and drain at fixed bias
.param l=0.35 nf=4 finger=5 vds=0.4 vsb=0
.param w={finger*nf} drains={floor((nf+1)/2)} sources={floor((nf+2)/2)}
.csparam vsb={vsb}

vg g 0 dc {vsb} ac 0
vd d 0 dc {vsb + vds} ac 0
vs s 0 dc {vsb} ac 0
xm d g s 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
+ ad={drains*finger*0.29} as={sources*finger*0.29}
+ pd={2*drains*(finger+0.29)} ps={2*sources*(finger+0.29)}

.control
set num_threads=1

* Vgs from 0.1 to 1.1 V in 10 mV steps
let k = 0
dowhile k < 101
  let vgs = 0.1 + 0.01*k
  alter vg dc = vsb + vgs

  * gate column of the admittance matrix at 100 MHz
  alter vg acmag=1
  alter vd acmag=0
  alter vs acmag=0
  ac lin 1 1e8 1e8
  let id = @m.xm.msky130_fd_pr__nfet_01v8[id]
  let yg = -i(vg)
  let yd = -i(vd)
  let ys = -i(vs)
  let ygr = real(yg)
  let ygi = imag(yg)/(2*pi*1e8)
  let ydr = real(yd)
  let ydi = imag(yd)/(2*pi*1e8)
  let ysr = real(ys)
  let ysi = imag(ys)/(2*pi*1e8)
  echo colg $&vgs $&id $&ygr $&ygi $&ydr $&ydi $&ysr $&ysi
  destroy all

  * drain column
  alter vg acmag=0
  alter vd acmag=1
  alter vs acmag=0
  ac lin 1 1e8 1e8
  let id = @m.xm.msky130_fd_pr__nfet_01v8[id]
  let yg = -i(vg)
  let yd = -i(vd)
  let ys = -i(vs)
  let ygr = real(yg)
  let ygi = imag(yg)/(2*pi*1e8)
  let ydr = real(yd)
  let ydi = imag(yd)/(2*pi*1e8)
  let ysr = real(ys)
  let ysi = imag(ys)/(2*pi*1e8)
  echo cold $&vgs $&id $&ygr $&ygi $&ydr $&ydi $&ysr $&ysi
  destroy all

  * source column
  alter vg acmag=0
  alter vd acmag=0
  alter vs acmag=1
  ac lin 1 1e8 1e8
  let id = @m.xm.msky130_fd_pr__nfet_01v8[id]
  let yg = -i(vg)
  let yd = -i(vd)
  let ys = -i(vs)
  let ygr = real(yg)
  let ygi = imag(yg)/(2*pi*1e8)
  let ydr = real(yd)
  let ydi = imag(yd)/(2*pi*1e8)
  let ysr = real(ys)
  let ysi = imag(ys)/(2*pi*1e8)
  echo cols $&vgs $&id $&ygr $&ygi $&ydr $&ydi $&ysr $&ysi
  destroy all

  let k = k + 1
end
.endc
.end
