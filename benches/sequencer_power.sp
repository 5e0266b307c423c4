grovemix sequencer power on kit cells
* the kit-cell netlist comes from make; the gain bench runs this deck at its own corner

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* 1.2 GHz clock through 50 ohm into a kit clock buffer, counted with the sequencer
vclk clk_source 0 pulse(0 {vdd} 0.2n 30p 30p 386.667p 833.333p)
rclk clk_source clk_pin 50
xclock clk clk_pin vdd 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})

xseq clk rst_n 0 0 0 0 en7 en6 en5 en4 en3 en2 en1 en0 vdd 0 sequencer

* next stage: the array's enable buffers, fed apart so that they are not counted twice
xload0 out0 en0 vload 0 sg13g2_buf_4
xload1 out1 en1 vload 0 sg13g2_buf_4
xload2 out2 en2 vload 0 sg13g2_buf_4
xload3 out3 en3 vload 0 sg13g2_buf_4
xload4 out4 en4 vload 0 sg13g2_buf_4
xload5 out5 en5 vload 0 sg13g2_buf_4
xload6 out6 en6 vload 0 sg13g2_buf_4
xload7 out7 en7 vload 0 sg13g2_buf_4

* one whole code cycle of eight clocks, after the counter has run in
.tran 5p 9.2n
.meas tran seq_idd avg i(vdd) from=2.5n to=9.16667n
.control
set num_threads=1
.endc
.end
