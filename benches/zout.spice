* zamreg zout: output impedance in regulation, its peak and the sharpness of that peak
.include ../cells/zamreg.spice
.include load.spice
.include controls.spice
.param iload=1m cload=100p

* supplies and reference
VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: enabled, regulating, mid-scale code
REN VDDL EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
XLOAD VOUT 0 load iload={iload} cload={cload}
IPROBE 0 VOUT dc 0 ac 1

.control
save VOUT
* Operating point: ngspice's gmin and source stepping fail at ss_cold, and with the core extracted at tt
* too, and a transient op stands in (signoff notes it). Where checked (psr at 10 mA and loop at 50 uA,
* ss_cold) that point is a true one: from it, Newton converges at once. Without the 10 GOhm node shunt in
* the sign-off's options not even the fallback found a point at tt. See doc/design-notes.md.
op
ac dec 40 100k 1g
let z = abs(v(VOUT))
let freq = real(frequency)

* peak and its frequency
let zout_peak_ohm = vecmax(z)
meas ac f_peak_hz max_at z from=100k to=1g
print zout_peak_ohm

* Sharpness: the peak against the reactance, at the peak, of the capacitance that VOUT shows
* at 1 GHz, where the loop has no gain left. A parallel resonance with this Q has a damping of
* 1/(2Q); a plain capacitor gives 1 at the top of the range.
let c_hf = 1/(2*pi*freq[length(freq)-1]*z[length(z)-1])
let zout_q = zout_peak_ohm*2*pi*f_peak_hz*c_hf
print c_hf zout_q
wrdata zout.txt z
.endc
.end
