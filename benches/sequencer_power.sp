grovemix sequencer power: the routed sequencer into the extracted array's enable lines
* The routed netlist (build/sequencer_routed.spice, from make) holds the flow's clock tree, its eight
* enable lanes (register and driver chain) and the routed wiring of every net. The gain bench runs this
* deck at its own corner, with the array's netlist of its run, and adds the three sequencer supplies to
* the branch's power.

* supplies: the sequencer's lanes, clock tree and logic each apart; the LNTA pair and bias on vdd,
* whose power the gain bench's branch run counts
vdd vdd 0 {vdd}
vlanes vdd_lanes 0 {vdd}
vclock vdd_clock 0 {vdd}
vlogic vdd_logic 0 {vdd}

* 1.2 GHz clock through 50 ohm into the kit buffer that the flow's constraints put at every input,
* counted with the clock tree
vclk clk_source 0 pulse(0 {vdd} 0.2n 30p 30p 386.667p 833.333p)
rclk clk_source clk_pin 50
xclock clk clk_pin vdd_clock 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})

xseq clk rst_n 0 en7 en6 en5 en4 en3 en2 en1 en0 0 0 0 vdd_lanes vdd_clock vdd_logic 0 sequencer

* next stage: the LNTA pair with its bias, as the branch has them, so that each enable drives its
* extracted line with the line's coupling to its neighbours and the cells' enable buffers
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
xlnta rf vbn vbp vcn vcp vmid en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vdd 0 lnta
* RF node: 50 ohm source and 50 ohm termination, no tones
rsource rf 0 50
rterm rf 0 50
* the TIAs' bias inputs, as four diode-connected loads of the TIA's input size
xlt0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
xlt1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
xlt2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
xlt3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2

* the counter runs in for 1.5 ns after reset, then one whole code cycle of eight clocks
.tran 5p 9.2n
.meas tran lanes_idd avg i(vlanes) from=2.5n to=9.16667n
.meas tran clock_idd avg i(vclock) from=2.5n to=9.16667n
.meas tran logic_idd avg i(vlogic) from=2.5n to=9.16667n
.control
set num_threads=1
.endc
.end
