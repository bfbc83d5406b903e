* mm_ok: each kit device with and without its mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.option seed=1

* gates and drains at 0.6 V
Vbias bias 0 0.6
Vn1 dn1 bias 0
Vn0 dn0 bias 0
Vp1 dp1 bias 0
Vp0 dp0 bias 0
XMN1 dn1 bias 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN0 dn0 bias 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XMP1 dp1 0 bias2 bias2 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMP0 dp0 0 bias2 bias2 sg13_lv_pmos w=1u l=1u ng=1 m=1 mm_ok=0
Vbias2 bias2 0 1.2

* HBT at 0.8 V base-emitter
Vbe base 0 0.8
Vq1 cq1 base 0
Vq0 cq0 base 0
XQ1 cq1 base 0 0 npn13G2 Nx=1 selft=0
XQ0 cq0 base 0 0 npn13G2 Nx=1 selft=0 mm_ok=0

* rppd at 1 V
Vr1 r1 0 1
Vr0 r0 0 1
XR1 r1 0 0 rppd w=1u l=10u m=1 b=0
XR0 r0 0 0 rppd w=1u l=10u m=1 b=0 mm_ok=0

* MIM capacitors on a 1 V/us ramp
Vramp ramp 0 PWL(0 0 1u 1)
Vc1 ramp c1 0
Vc0 ramp c0 0
XC1 c1 0 cap_cmim w=5u l=5u m=1
XC0 c0 0 cap_cmim w=5u l=5u m=1 mm_ok=0

.control
tran 10n 1u
meas tran ic1 find i(vc1) at=0.5u
meas tran ic0 find i(vc0) at=0.5u
meas tran in1 find i(vn1) at=0.5u
meas tran in0 find i(vn0) at=0.5u
meas tran ip1 find i(vp1) at=0.5u
meas tran ip0 find i(vp0) at=0.5u
meas tran iq1 find i(vq1) at=0.5u
meas tran iq0 find i(vq0) at=0.5u
meas tran ir1 find i(vr1) at=0.5u
meas tran ir0 find i(vr0) at=0.5u
.endc
.end
