* cv.sp    C(V) testbench, common collector
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0, never probed. Both instances take a
* 1 V AC signal on the base. CBE is Im(i(ve_cbe))/w on the first instance
* (VCB = 0, VE swept). CBC is (-Im(i(vb_cbc)) - Im(i(ve_cbc)))/w on the second
* (VEB = 0, VB swept), because the base's AC current there also carries the
* emitter junction's.

* CBE
xq_cbe 0 b_cbe e_cbe {{SUBCKT}}
vb_cbe b_cbe 0 dc 0 ac 1
ve_cbe e_cbe 0 dc 0

* CBC
xq_cbc 0 b_cbc e_cbc {{SUBCKT}}
vb_cbc b_cbc 0 dc 0 ac 1
ve_cbc e_cbc 0 dc 0

* Sweeps, one op and one ac plot a point. gmin and abstol are each under 0.1%
* of the smallest current used, 2.97e-9 A, the AC current of the small
* device's CBE at VEB = -1 V (0.472 fF) in run 7b112745.
.control
option gmin=1e-15 abstol=1e-15 reltol=1e-6
option temp=25
foreach veb {{VEB_LIST}}
  alter ve_cbe dc = $veb
  op
  write {{RAW}} v(ntemp) v(e_cbe) v(b_cbe)
  ac lin 1 1e6 1e6
  write {{RAW}} i(ve_cbe)
end
alter ve_cbe dc = 0
foreach vb {{VB_LIST}}
  alter vb_cbc dc = $vb
  alter ve_cbc dc = $vb
  op
  write {{RAW}} v(ntemp) v(b_cbc) v(e_cbc)
  ac lin 1 1e6 1e6
  write {{RAW}} i(vb_cbc) i(ve_cbc)
end
alter vb_cbc dc = 0
alter ve_cbc dc = 0
.endc
