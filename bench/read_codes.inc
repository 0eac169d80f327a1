* needs period, first, count, settle and the header line already in samples.txt
let vdiff = v(inp_src) - v(inn_src)
meas tran vsupply avg v(vdda) from=$&settle to=$&first
let half = vsupply / 2
let track_min = period
echo "vdd $&vsupply" >> samples.txt
echo "count $&count" >> samples.txt
echo "columns index t_sample vd t_out d0 d1 d2 d3 d4 d5 ovr" >> samples.txt

* sample where track falls, code after the second edge
let n = 0
while n < count
  let edge = first + n * period
  let edge_out = edge + 2 * period
  let edge_read = edge_out + 0.6 * period
  meas tran tsample when v(xadc.track)=$&half fall=1 td=$&edge
  meas tran vsample find vdiff at=$&tsample
  meas tran b0 find v(dout0) at=$&edge_read
  meas tran b1 find v(dout1) at=$&edge_read
  meas tran b2 find v(dout2) at=$&edge_read
  meas tran b3 find v(dout3) at=$&edge_read
  meas tran b4 find v(dout4) at=$&edge_read
  meas tran b5 find v(dout5) at=$&edge_read
  meas tran bovr find v(ovr) at=$&edge_read
  echo "$&n $&tsample $&vsample $&edge_out $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&bovr" >> samples.txt
  let n = n + 1
end
echo "end" >> samples.txt
