* sonedge matching network, small-signal response from a 30 ohm port at the drain
.include ../circuits/se_drive_y_alpha.spice
.include ../circuits/se_drive_y_beta.spice
.include ../circuits/se_drive_x_alpha.spice
.include ../circuits/se_drive_x_beta.spice
.include ../circuits/se_pa_n.spice
.include ../circuits/se_pa_p.spice
.include ../circuits/levels/se_pa.spice
.include ../circuits/levels/se_rf.spice
vdd vdd 0 {vdd}
vs src 0 dc {vdd/2} ac 1
rs src drain 30
rl rfout 0 50

* PA released and idle as between windows (every input high), so its drain capacitance loads the network as in firing
xpa vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 drain vdd 0 se_pa
xrf drain rfout 0 se_rf

.control
ac lin 281 1e9 15e9
let zload = v(drain)/((v(src)-v(drain))/30)
let zload_re = real(zload)
let zload_im = imag(zload)
let gdb = vdb(rfout)
meas ac peak_db max gdb from=5e9 to=9e9
meas ac g1p5 find gdb at=1.5e9
meas ac g3p5 find gdb at=3.5e9
meas ac g6p0 find gdb at=6.0e9
meas ac g6p5 find gdb at=6.5e9
meas ac g7p0 find gdb at=7.0e9
meas ac g7p5 find gdb at=7.5e9
meas ac g8p0 find gdb at=8.0e9
meas ac g14 find gdb at=14e9
meas ac zre find zload_re at=7e9
meas ac zim find zload_im at=7e9
let fpeak_ghz = 0
let best = -1000
let i = 0
while i < length(frequency)
  if frequency[i] ge 5e9
    if frequency[i] le 9e9
      if gdb[i] gt best
        let best = gdb[i]
        let fpeak_ghz = real(frequency[i])/1e9
      end
    end
  end
  let i = i + 1
end
let gain_1p5g_db = g1p5 - peak_db
let gain_3p5g_db = g3p5 - peak_db
let gain_6p0g_db = g6p0 - peak_db
let gain_6p5g_db = g6p5 - peak_db
let gain_7p0g_db = g7p0 - peak_db
let gain_7p5g_db = g7p5 - peak_db
let gain_8p0g_db = g8p0 - peak_db
let gain_14g_db = g14 - peak_db
let transducer_peak_db = peak_db + 10*log10(4*30/50)
let zload_re_ohm = zre
let zload_im_ohm = zim
print fpeak_ghz transducer_peak_db gain_1p5g_db gain_3p5g_db gain_6p0g_db gain_6p5g_db gain_7p0g_db gain_7p5g_db gain_8p0g_db gain_14g_db zload_re_ohm zload_im_ohm
.endc
.end
