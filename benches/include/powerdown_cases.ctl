* WORSE OF THE CASES
* Takes pd_idd_ua and pd_read of the run just read (include/powerdown_current.ctl) and folds them
* into the variables pd_worst_ua and pd_all_read. Variables outlive the run's plot, where vectors do
* not. The deck sets pd_worst_ua to 0 and pd_all_read to 1 before its first case.
let pd_worst = $pd_worst_ua
if pd_idd_ua gt pd_worst
  let pd_worst = pd_idd_ua
end
let pd_all = $pd_all_read * pd_read
set pd_worst_ua = "$&pd_worst"
set pd_all_read = "$&pd_all"
