* session.sp    Benches of one device in one ngspice session
*-------------------------------------------------------------------------------
* Each bench below keeps its own instance and sources, named with the bench's
* suffix, and shares only ground and the temperature readback with the others.
* Options and temperature are set inside each bench's .control block, because a
* dot card in a bench would hold for every bench of the session. A bench writes
* only its own vectors and puts its sources back to rest before the next one.
* Node names avoid ge, gt, le, lt, eq and ne, which ngspice's expression parser
* reads as operators, so `write` can't name them.

* models
{{MODELS}}

.option seed={{SEED}}

* temperature read back into every plot
btemp ntemp 0 v=temper
rtemp ntemp 0 1

* rawfile
.control
set filetype=ascii
set appendwrite
.endc

{{BENCHES}}
.end
