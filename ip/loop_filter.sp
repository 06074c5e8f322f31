.subckt loop_filter VDD VSS VCTRL VPRESET PRESET

* ZERO RESISTOR
* 4.5 kohm for the zero at a quarter of the 10 MHz crossover (R = 1 / (wz C1))
xr1 VCTRL nz VSS rppd w=2u l=34u b=0

* SERIES CAPACITOR C1
* 14.15 pF as ten 34 x 27.5 um MIM units, split so no plate exceeds the kit's usual unit size
xc1a nz VSS cap_cmim w=34u l=27.5u
xc1b nz VSS cap_cmim w=34u l=27.5u
xc1c nz VSS cap_cmim w=34u l=27.5u
xc1d nz VSS cap_cmim w=34u l=27.5u
xc1e nz VSS cap_cmim w=34u l=27.5u
xc1f nz VSS cap_cmim w=34u l=27.5u
xc1g nz VSS cap_cmim w=34u l=27.5u
xc1h nz VSS cap_cmim w=34u l=27.5u
xc1i nz VSS cap_cmim w=34u l=27.5u
xc1j nz VSS cap_cmim w=34u l=27.5u

* SHUNT CAPACITOR C2
* drawn part only; the varactors and the pump add the rest of the 0.94 pF at VPRESET
xc2 VCTRL VSS cap_cmim w=15u l=15u

* PRESET SWITCH
* transmission gate, wide enough to charge C1 through R in well under the 200 ns sequencer wait
xinvp presetb PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u
xinvn presetb PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtn VCTRL PRESET VPRESET VSS sg13_lv_nmos w=4u l=0.13u
xtp VCTRL presetb VPRESET VDD sg13_lv_pmos w=8u l=0.13u

.ends loop_filter
