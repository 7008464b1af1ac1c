* cap_unit: the capacitance of one unit cap_cmim of the core (8.1 um x 8.1 um) at the corner, for the
* model's kT/C and charge equations: AC current into the unit at 1 MHz, bottom plate at 0.6 V.
vu u 0 dc 0.6 ac 1
xcu u 0 cap_cmim w=8.1u l=8.1u
.control
set noaskquit
ac lin 1 1meg 1meg
let cu = abs(imag(i(vu)))/(2*pi*1e6)
let cu_ff = cu*1e15
echo "cap_unit_ff = $&cu_ff"
.endc
.end
