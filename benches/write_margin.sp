Write margin of the bit cell

.csparam supply = {vdd}
.param drop = 0

vdd vdd 0 {vdd}

* The cell starts at q=1 from a full-level write, then a trial writes q=0 with WL and WWL
* held together at vdd less the drop.
vwl wl_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.3n 0 2.4n {vdd-drop} 6.4n {vdd-drop} 6.5n 0)
rwl wl_source wl 200
xcell wbl0 wblb0 vdd vdd wl wl 0 vdd 0 bitcell

* bitline load, wire plus 15 idle cells' WL-device drains
cwbl  wbl0  0 12f
cwblb wblb0 0 12f

* write path of one sense column, column 0 selected, read mux off
xprecharge vdd vdd wbl0 wblb0 pre_n vdd precharge
xmux vdd vdd vdd vdd vdd vdd vdd vdd wbl0 vdd vdd vdd wblb0 vdd vdd vdd
+ csel 0 0 0 vdd vdd vdd vdd vdd vdd wd wdb vdd 0 column_mux
xdriver din wen wd wdb vdd 0 write_driver

* precharge off for the preset, on between the writes
vpre pre_source 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0 2.0n 0 2.1n {vdd} 6.7n {vdd} 6.8n 0)
rpre pre_source pre_n 100

* write enable for both writes, data 1 then 0
vwen wen_source 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0 2.2n 0 2.3n {vdd} 6.6n {vdd} 6.7n 0)
rwen wen_source wen 100
vdin din_source 0 pwl(0 {vdd} 1.4n {vdd} 1.5n 0)
rdin din_source din 100
vcsel csel_source 0 {vdd}
rcsel csel_source csel 100

* Bisect the drop between a full-level write and WL at 0 V. Eight halvings leave under 8 mV,
* and the figure is the largest drop seen to flip, so it rounds down.
.control
set num_threads=1
save v(xcell.q) v(xcell.qb)
let flips = 0
let low = 0
let high = supply
let trial = 0
let count = 0
while count lt 9
  alterparam drop = $&trial
  reset
  tran 10p 8n
  let last = length(time) - 1
  let flipped = v(xcell.qb)[last] gt v(xcell.q)[last]
  echo trial drop $&trial V flipped $&flipped
  if flipped
    let flips = flips + 1
    let low = trial
  else
    let high = trial
  end
  if flips eq 0
    break
  end
  let trial = (low + high) / 2
  let count = count + 1
  destroy all
end
if flips eq 0
  echo full-level write did not flip the cell
  echo margin_mv = -1
else
  let margin = 1000 * low
  echo margin_mv = $&margin
end
.endc
.end
