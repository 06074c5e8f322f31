.subckt loop_filter VDD VSS VCTRL VPRESET PRESET

* ZERO RESISTOR
* 3.42 kohm puts the zero at a quarter of the 10 MHz crossover with the measured Kvco of 1.2 GHz/V
xr1 VCTRL nz VSS rppd w=2u l=26u b=0

* SERIES CAPACITOR C1
* 18.6 pF, fifteen times C2, as thirteen 34 x 28 um MIM units
xc1a nz VSS cap_cmim w=34u l=28u
xc1b nz VSS cap_cmim w=34u l=28u
xc1c nz VSS cap_cmim w=34u l=28u
xc1d nz VSS cap_cmim w=34u l=28u
xc1e nz VSS cap_cmim w=34u l=28u
xc1f nz VSS cap_cmim w=34u l=28u
xc1g nz VSS cap_cmim w=34u l=28u
xc1h nz VSS cap_cmim w=34u l=28u
xc1i nz VSS cap_cmim w=34u l=28u
xc1j nz VSS cap_cmim w=34u l=28u
xc1k nz VSS cap_cmim w=34u l=28u
xc1l nz VSS cap_cmim w=34u l=28u
xc1m nz VSS cap_cmim w=34u l=28u

* SHUNT CAPACITOR C2
* 0.83 pF drawn; the varactors (0.35 pF at VPRESET) and the pump and follower make up the 1.24 pF
xc2 VCTRL VSS cap_cmim w=23.6u l=23.6u

* PRESET SWITCH
* transmission gate, wide so that its resistance stays small against R while C1 follows VPRESET
xinvp presetb PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u
xinvn presetb PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtn VCTRL PRESET VPRESET VSS sg13_lv_nmos w=4u l=0.13u
xtp VCTRL presetb VPRESET VDD sg13_lv_pmos w=8u l=0.13u

.ends loop_filter
