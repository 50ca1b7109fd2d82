bias output currents at the four lna codes
.include $ROOT/circuits/bias.sp

.param ib1_bit=0 ib0_bit=0

xdut en ib1 ib0 iref_lna iref_mix iref_if vdd_bias 0 bias

* The currents are read at the end of a supply and enable ramp, never from
* a bare operating point, because the reference's zero-current state is also
* a dc solution.
vsupply vdd_bias 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vib1 ib1 0 pwl(0 0 1u {vdd * ib1_bit})
vib0 ib0 0 pwl(0 0 1u {vdd * ib0_bit})

* Each output is held at the voltage that the diode it feeds gives it in the
* core at tt and 1.2 V, as the operating point table reads. The lna diode is
* taken at 160 uA with the drop of its strap, for all four codes.
vlna iref_lna 0 pwl(0 0 1u 0.557)
vmix iref_mix 0 pwl(0 0 1u 0.453)
vif iref_if 0 pwl(0 0 1u 0.364)

.control
set num_threads=1
option klu method=gear reltol=1e-4
save i(vlna) i(vmix) i(vif)
set worst = 0
foreach ib1 0 1
  foreach ib0 0 1
    alterparam ib1_bit = $ib1
    alterparam ib0_bit = $ib0
    reset
    tran 2n 5u 0 2n
    meas tran lna_a avg i(vlna) from=4.8u to=5u
    meas tran mix_a avg i(vmix) from=4.8u to=5u
    meas tran if_a avg i(vif) from=4.8u to=5u
    let lna_ua = 1e6 * lna_a
    let mix_ua = 1e6 * mix_a
    let if_ua = 1e6 * if_a
    echo "iref_lna_{$ib1}{$ib0}_ua = $&lna_ua"
    echo "iref_mix_{$ib1}{$ib0}_ua = $&mix_ua"
    echo "iref_if_{$ib1}{$ib0}_ua = $&if_ua"
    let errors = vector(3)
    let errors[0] = 100 * abs(lna_ua / (80 + 40 * $ib0 + 80 * $ib1) - 1)
    let errors[1] = 100 * abs(mix_ua / 115 - 1)
    let errors[2] = 100 * abs(if_ua / 20 - 1)
    let largest = vecmax(errors)
    if largest > $worst
      set worst = $&largest
    end
  end
end
echo "output_error_pct = $worst"
.endc
.end
