* DAC PULSE SYMMETRY
* Takes, in the current transient plot, isi_a and isi_b, the DAC's differential output current
* under two bit patterns of equal ones and zeros, and the scalars isi_from and isi_to. Leaves
* isi_ppm, the difference of the two means in parts per million of the full-scale current (the
* peak of isi_a).
meas tran isi_mean_a avg isi_a from=$&isi_from to=$&isi_to
meas tran isi_mean_b avg isi_b from=$&isi_from to=$&isi_to
meas tran isi_high_a max isi_a from=$&isi_from to=$&isi_to
let isi_full_scale = abs(isi_high_a)
let isi_ppm = abs(isi_mean_a - isi_mean_b) / isi_full_scale * 1e6
