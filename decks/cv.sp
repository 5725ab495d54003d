* gauge-sgp C(V) bench: junction capacitances of {{SUBCKT}} at 1 MHz, 25 C, common collector.
* Data of step 2, "Junction capacitances", of the reference flow (Extraction flow of a natural
* vertical substrate PNP with the SGP model, step 1 measurements: CBE(VBE) and CBC(VBC)).
*
* PNP signs: every bias is a terminal difference. VEB = VE - VB > 0 forward-biases the emitter
* junction; VCB = VC - VB > 0 forward-biases the collector junction. The collector is the
* substrate: it sits at node 0 through no ammeter at all and is never probed.
*
* Both instances are driven with a 1 V AC signal on the base; base and emitter have sources of
* their own, the collector is AC ground. With i(v) the current into a source's + terminal:
*   CBE = Im(i(ve1)) / w                       (the emitter's AC current)
*   CBC = (-Im(i(vb2)) - Im(i(ve2))) / w       (the base's AC current less the emitter's)
* Instance 1 (CBE): VCB = 0 (VB = 0), VE swept, so VEB = VE.
* Instance 2 (CBC): VEB = 0 (VE = VB), VB swept, so VCB = -VB.
* One op (biases, temperature) and one ac plot per bias point, written to {{RAW}}.
{{MODELS}}
* Numerical options. The smallest current used is the AC current of the smallest capacitance:
* 2.97e-9 A, the small device's CBE at VEB = -1 V (0.472 fF) in run 7b112745. gmin (1e-15 S, so
* 1e-15 A at 1 V) and abstol (1e-15 A) are each under 0.1% of it.
.options gmin=1e-15 abstol=1e-15 reltol=1e-6
.temp 25
* The simulator's own temperature, read back into every op plot as v(ntemp).
btemp ntemp 0 v=temper
rtemp ntemp 0 1
xq1 0 b1 e1 {{SUBCKT}}
vb1 b1 0 dc 0 ac 1
ve1 e1 0 dc 0
xq2 0 b2 e2 {{SUBCKT}}
vb2 b2 0 dc 0 ac 1
ve2 e2 0 dc 0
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
