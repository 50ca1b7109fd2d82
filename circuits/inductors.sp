* lumped inductor models for lg, ls and ld

* The series resistance is fixed at the value that gives the quality factor q
* at 2.44 GHz, so q rises in proportion to frequency off that point (q/2 at
* 1.22 GHz, 2q at 4.88 GHz). The model has no shunt capacitance and therefore
* no self-resonance, and it flatters K at low frequency, where a real coil is
* lossier than q*f/2.44 GHz suggests. The winding's own noise is the thermal
* noise of its series resistance.
.subckt ind a b l=1n q=10
lcoil a mid {l}
rloss mid b {2*3.14159265*2.44e9*l/q}
.ends ind
