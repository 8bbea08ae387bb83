sense_amp input offset testbench

* ------------------------------------------------------------------
* offset.sp    sense_amp input offset by bisection
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------

vsup   vsource  0        {vdd}
rsup   vsource  vlead    1
lsup   vlead    vdd      1n
cdec   vdd      0        100p

* ------------------------------------------------------------------
* Data lines
* ------------------------------------------------------------------
* The search sets dv with alter on vhalfp and vhalfn, so the mismatch
* draw stays the same for every step of one run.

vcm     common   0        {vdd-0.1}
vhalfp  sourcep  common   dc 0
vhalfn  common   sourcen  dc 0

* precharge switches open before SAE rises
vswitch switch   0        pulse(0 {vdd} 0.5n 100p 100p 10n 20n)
xswitchp dlp switch sourcep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitchn dln switch sourcen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire and mux junctions
cdlp   dlp      0        20f
cdln   dln      0        20f

* ------------------------------------------------------------------
* Sense enable buffer
* ------------------------------------------------------------------

vsaeb  saeb     0        pulse({vdd} 0 0.8n 100p 100p 10n 20n)
xbufferp sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffern sae saeb 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Device under test and DOUT load
* ------------------------------------------------------------------

xdut dlp dln sae dout vdd 0 sense_amp

xloadp doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadn doutb dout 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout   dout     0        10f

* ------------------------------------------------------------------
* Bisection on dv
* ------------------------------------------------------------------
* Both ends of the +/-100 mV bracket are simulated first. No figure is
* printed unless DOUT is low at -100 mV and high at +100 mV, so a
* missing sign change fails the run. Ten halvings leave 0.195 mV.

.control
save v(dout) v(vdd)

let low      = -0.1
let high     =  0.1
let probe    =  0
let state    =  0
let low_end  =  0
let high_end =  0

* bracket ends
let probe = low / 2
alter vhalfp dc = $&probe
alter vhalfn dc = $&probe
tran 10p 2.5n
let low_end = v(dout)[length(v(dout)) - 1] gt v(vdd)[length(v(vdd)) - 1] / 2
destroy all

let probe = high / 2
alter vhalfp dc = $&probe
alter vhalfn dc = $&probe
tran 10p 2.5n
let high_end = v(dout)[length(v(dout)) - 1] gt v(vdd)[length(v(vdd)) - 1] / 2
destroy all

if low_end = 1 | high_end = 0
  echo "offset: no sign change of DOUT between dv of -100 and +100 mV"
else
  repeat 10
    let probe = (low + high) / 4
    alter vhalfp dc = $&probe
    alter vhalfn dc = $&probe
    tran 10p 2.5n
    let state = v(dout)[length(v(dout)) - 1] gt v(vdd)[length(v(vdd)) - 1] / 2
    destroy all
    if state = 1
      let high = 2 * probe
    else
      let low = 2 * probe
    end
  end
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
end

* analysis CPU time, for the CI record
rusage time
.endc

.end
