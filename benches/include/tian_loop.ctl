* TIAN'S DOUBLE INJECTION
* Needs voltage probes vpp and vpn from each amplifier output to its feedback side, current
* probes iip and iin into the feedback sides fbp and fbn, all with zero AC magnitude. Leaves the
* return ratios loop_dm and loop_cm in the last of four AC plots.
* Every plot is destroyed first, so the four runs are always ac1 to ac4. Print what the deck needs
* from earlier analyses before including this.
destroy all

* DIFFERENTIAL INJECTION
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
ac dec 40 10k 10g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @vpn[acphase]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
alter @iin[acphase]=180
ac dec 40 10k 10g

* COMMON-MODE INJECTION
alter @iip[acmag]=0
alter @iin[acmag]=0
alter @iin[acphase]=0
alter @vpp[acmag]=1
alter @vpn[acmag]=1
ac dec 40 10k 10g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
ac dec 40 10k 10g
alter @iip[acmag]=0
alter @iin[acmag]=0

* HALF-CIRCUIT QUANTITIES
* Probe current from the amplifier output into the feedback side, and the feedback-side voltage.
let tian_di1 = (ac1.i(vpp) - ac1.i(vpn)) / 2
let tian_dv1 = (ac1.v(fbp) - ac1.v(fbn)) / 2
let tian_di2 = (ac2.i(vpp) - ac2.i(vpn)) / 2
let tian_dv2 = (ac2.v(fbp) - ac2.v(fbn)) / 2
let tian_ci1 = (ac3.i(vpp) + ac3.i(vpn)) / 2
let tian_cv1 = (ac3.v(fbp) + ac3.v(fbn)) / 2
let tian_ci2 = (ac4.i(vpp) + ac4.i(vpn)) / 2
let tian_cv2 = (ac4.v(fbp) + ac4.v(fbn)) / 2

* RETURN RATIOS
let tian_dd = 2 * (tian_di1 * tian_dv2 - tian_dv1 * tian_di2) - tian_dv1 - tian_di2
let tian_cd = 2 * (tian_ci1 * tian_cv2 - tian_cv1 * tian_ci2) - tian_cv1 - tian_ci2
let loop_dm = 1 / (1 / tian_dd - 1)
let loop_cm = 1 / (1 / tian_cd - 1)
