* cv.sp    C(V) testbench, common collector
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0, never probed. Both instances take a
* 1 V AC signal on the base. CBE is Im(i(ve1))/w on instance 1 (VCB = 0, VE
* swept). CBC is (-Im(i(vb2)) - Im(i(ve2)))/w on instance 2 (VEB = 0, VB swept),
* because the base's AC current there also carries the emitter junction's.

* models
{{MODELS}}

* Options. gmin and abstol are each under 0.1% of the smallest current used,
* 2.97e-9 A, the AC current of the small device's CBE at VEB = -1 V (0.472 fF)
* in run 7b112745.
.options gmin=1e-15 abstol=1e-15 reltol=1e-6
.option seed={{SEED}}
.temp 25

* temperature read back into every op plot
btemp ntemp 0 v=temper
rtemp ntemp 0 1

* CBE
xq1 0 b1 e1 {{SUBCKT}}
vb1 b1 0 dc 0 ac 1
ve1 e1 0 dc 0

* CBC
xq2 0 b2 e2 {{SUBCKT}}
vb2 b2 0 dc 0 ac 1
ve2 e2 0 dc 0

* sweeps, one op and one ac plot a point
.control
set filetype=ascii
set appendwrite
foreach veb {{VEB_LIST}}
  alter ve1 dc = $veb
  op
  write {{RAW}}
  ac lin 1 1e6 1e6
  write {{RAW}}
end
alter ve1 dc = 0
foreach vb {{VB_LIST}}
  alter vb2 dc = $vb
  alter ve2 dc = $vb
  op
  write {{RAW}}
  ac lin 1 1e6 1e6
  write {{RAW}}
end
.endc
.end
