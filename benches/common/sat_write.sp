* every MOSFET's operating point (the listing cuts each name to 21 characters), then by full name what the
* saturation check needs of the amp_core instance satamp: its triode devices and the boosters' references
set width=400
show m : vds vdsat id l w > $satfile
echo "amplifier m.$satamp" >> $satfile
let sat_v = v({$satamp}.vrefbp)
echo "vrefbp $&sat_v" >> $satfile
let sat_v = v({$satamp}.vrefbn)
echo "vrefbn $&sat_v" >> $satfile
foreach sat_dev xbias.xmnc0.msky130_fd_pr__nfet_01v8 xbias.xmpc0.msky130_fd_pr__pfet_01v8
  let sat_vds = @m.{$satamp}.{$sat_dev}[vds]
  let sat_vdsat = @m.{$satamp}.{$sat_dev}[vdsat]
  let sat_id = @m.{$satamp}.{$sat_dev}[id]
  echo "named m.{$satamp}.$sat_dev $&sat_vds $&sat_vdsat $&sat_id" >> $satfile
end
