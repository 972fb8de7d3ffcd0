bias_copies: core and filter copies of the 1 uA reference, each line loaded by the PMOS diode it feeds
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias_source dc 1u
vmbias ibias_source ibias 0
xdut ibias ibc ibf en enb vdd 0 bias

* CORE LOAD
* the four 4/2 input units of core_bias
vmcore vdd core_source 0
xload_core1 ibc ibc core_source core_source sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_core2 ibc ibc core_source core_source sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_core3 ibc ibc core_source core_source sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_core4 ibc ibc core_source core_source sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FILTER LOAD
* the filter's 144/12 diode
vmfilter vdd filter_source 0
xload_filter ibf ibf filter_source filter_source sky130_fd_pr__pfet_01v8 w=144 l=12 ad=41.76 as=41.76 pd=288.58 ps=288.58

.control
save vmbias#branch vmcore#branch vmfilter#branch
set wr_singlescale
set wr_vecnames
op
let i_bias = vmbias#branch
let i_core = vmcore#branch
let i_filter = vmfilter#branch
wrdata bias_copies.dat i_bias i_core i_filter
.endc
.end
