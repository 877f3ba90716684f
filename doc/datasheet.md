# PALCAP datasheet

PALCAP is a 16-word by 16-bit static RAM macro on SKY130 for radiation-tolerant storage. Each bitcell is a 6T cell with two cap_mim_m3_1 capacitors drawn over it and connected across its storage nodes Q and QB, which raises the charge that a particle strike must deposit to flip it. The decoder, precharge, write drivers, sense amplifiers and latches are plain CMOS. Because the capacitors slow the bitlines, a state machine calibrates the sense-enable delay after every reset, and the macro reads with the delay code that it has locked. The macro runs at 50 MHz from 1.45 to 1.95 V and from -40 to 85 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz clock, whose high phase is the access and low phase the precharge |
| RST_N | input | asynchronous reset, active low, whose release starts a calibration |
| EN | input | access enable, sampled at the rising edge of CLK |
| WE | input | 1 writes D to word A and 0 reads word A, sampled at the rising edge |
| A[3:0] | input | word address, sampled at the rising edge |
| D[15:0] | input | write data, sampled at the rising edge |
| Q[15:0] | output | read data, held until the next read |
| READY | output | high once calibration has locked a code |
| FAIL | output | high with READY when no code below 15 resolved the replica column, in which case code 15 is locked |
| CODE[3:0] | output | locked sense-enable delay code, 0 to 15 |
| VDD | supply | 1.45 to 1.95 V |
| VSS | supply | ground |

## Operation

### Read and write

You present A, D, WE and EN while CLK is low, and the macro samples them at the rising edge, where the input latches close and precharge turns off. The addressed wordline then rises for the high phase. A write pulls BL or BLB of every column to VSS. A read fires all 17 sense amplifiers (16 data columns and the replica column) when the delay line's output arrives, and each output latch drives Q until the next read, so a write or an idle cycle leaves Q unchanged. At the falling edge the wordline and the sense enable fall, and precharge returns once the wordline is off.

| Parameter | Value | Conditions | Source |
|---|---|---|---|
| Clock frequency | 50 MHz | every corner | specification |
| Read access, CLK rising to slowest Q at VDD/2 | 1.2853 to 3.663 ns, at most 8 ns | five corners, after calibration | macro bench (Specification table) |
| Input setup to CLK rising | not yet characterised | | see note |
| Input hold after CLK rising | not yet characterised | | see note |
| Q valid | from the read access time until the next read's access | | macro bench |

Note that the setup and hold times of A, D, WE and EN have not been measured. The macro, split and demonstration testbenches change the inputs 0.3 ns after the falling edge of CLK, with 100 ps edges, and hold them through the following high phase, so the macro has been simulated with about 9.6 ns of setup and 10.3 ns of hold only. You should keep to those margins until a characterisation run exists.

### Calibration

While READY is low the state machine holds CAL high, which forces a read of the word on A in every cycle. The testbenches hold A at 0 and every other input low from reset release until READY rises, and you should do the same. At each falling edge the state machine samples the replica amplifier and steps the delay code. The first passing code is raised by one step and locked, and READY rises. Calibration takes the lock code plus two falling edges after reset release, which was 11 or 12 cycles at the five corners. If code 15 is the first to pass or no code passes, code 15 is locked and FAIL rises with READY. A new reset starts a new calibration.

| Corner | Process | VDD | Temperature | Lock code | Calibration cycles |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | 10 | 12 |
| ss | ss | 1.45 V | -40 C | 10 | 12 |
| ff | ff | 1.95 V | 85 C | 10 | 12 |
| sf | sf | 1.45 V | -40 C | 9 | 11 |
| fs | fs | 1.45 V | 85 C | 9 | 11 |

The lock codes and cycles were printed by the macro bench in the clean-clone `.ci/run` of commit be442d7. The ss and sf corners take high resistance and capacitance, the ff and fs corners low.

### Hold

The macro holds its data with the clock stopped low and no access under way: CLK low, CAL low, every input steady, the input latches open, precharge on and every wordline and SAE low. Q keeps the last word read. A clock stopped high is not a hold state, because the input latches are closed on an access and its wordline, or its write drivers, stay on for as long as the clock is high.

The leak bench (`benches/leak.sp`) sets three such states from initial conditions on every latch and storage node (input latches, the amplifiers' output latches, control, delay line, array and replica column), so that no operating-point search runs, and it fails when a node ends on the other side of VDD/2 from where it was set. The hold leakage is the largest of the three.

| State | EN, WE | A | D | Lock code | Array | Q |
|---|---|---|---|---|---|---|
| 1 | low, low | 0000 | 0x0000 | 1000 | checkerboard | 0x0000 |
| 2 | high, high | 1111 | 0xFFFF | 0111 | inverse checkerboard | 0xFFFF |
| 3 | high, low | 1010 | 0x5A5A | 1000 | checkerboard | 0xAAAA |

| State | Array | Periphery | Total |
|---|---|---|---|
| 1 | 0.0039 uA | 0.196 uA | 0.199 uA |
| 2 | 0.0039 uA | 0.215 uA | 0.219 uA |
| 3 | 0.0039 uA | 0.206 uA | 0.209 uA |
| clock stopped high after a read of word 10 (information) | | | 3.51 uA |

These figures are from the leak bench at ff (1.95 V, 85 C, extracted array, gear integration), `signoff sim signoff/palcap.toml leak --corner ff` at commit 853ddac. Each is the average supply current from 20 to 40 ns after the start. The stretch row's 1 uA is met, and so is the aim of 0.3 uA. Before the third pass the same bench gave 7.88, 5.28 and 6.52 uA (`.ci/run` at commit 572da75).

### Hold leakage by device

Every PMOS that is off with VDD across it in one of the three hold states is listed by `scripts/hold_devices.py`, which resolves each node's level in each state from the netlists, as the leak bench's own level checks do. Its leakage bound is the width times the off current of its length from the table below (one device's operating point at ff, 1.95 V, 85 C, VGS 0), and a stack of off devices counts once, at its smallest device. The gate's switchings are its crossings of VDD/2 in the macro bench's power window at tt (four reads and four writes), from a scratch copy of the macro deck at commit f614806 that wrote those gates out, whose logic is that of commit 853ddac. Where the gate moves in every cycle and little width is off, the device stays at 0.15 um; where timing has slack it takes 0.25 um at its width; drivers on the read path that switch in every read take 0.18 um, which keeps most of the 0.15 um drive at far less gate area than a widened 0.25 um device.

| Channel length | pfet_01v8 off current at ff |
|---|---|
| 0.15 um | 76 nA/um |
| 0.18 um | 5.3 nA/um |
| 0.25 um | 0.069 nA/um |
| 0.35 um | 0.004 nA/um |
| 0.5 um | 0.004 nA/um |

The list below groups repeated instances. The leakage is the bound at ff summed over the group, in nA, in states 1, 2 and 3.

| Block | Devices | W (um) | L (um) | Bound, states 1/2/3 (nA) | Switchings in the power window | Choice |
|---|---|---|---|---|---|---|
| input latches (22) | data-side input pull-up xmp2, storage pull-up xmp4 | 0.42 | 0.25 | 0.64/0.64/0.64 | 0 to 8 | data settles in the low phase |
| input latches (22) | keeper xmp6, under a long xmp5 | 0.42 | 0.15 | 0/0.64/0.32 | 16 | clock complement switches every cycle |
| input latches (22) | output pull-up xmp7 | 1.0 | 0.25 | 1.52/0/0.76 | 0 to 8 | output settles in the low phase |
| write drivers (16) | data complement xmp0 | 0.84 | 0.25 | 0/0.93/0.46 | 4 | settles in the low phase |
| decoder | address complements, predecoder NAND2 and inverters (24 devices) | 0.84 to 1.68 | 0.25 | 0.93/1.16/1.04 | 0 to 4 | address settles in the low phase |
| decoder | wordline pull-ups xmpw0 to xmpw15 | 4.0 | 0.18 | 339/339/339 | 0 to 4 | one row in sixteen moves, and at 0.25 um the wordline rose late or fell slowly |
| control | clock, START, WLEN, PRE_N, SAE, ISO and WEN_I drivers and the stop path (10 devices) | 0.84 to 9.0 | 0.18 | 153/153/180 | 8 or 16 | timed, switch every cycle or every read |
| control | access, read and write terms, precharge release (13 devices) | 0.84 to 1.68 | 0.25 or 0.5 | 0.38/0.41/0.64 | 0 to 16 | timing slack |
| delay line | step pull-ups, select, input section (54 devices) | 0.42 to 8.4 | 0.25 | 6.6/6.7/6.6 | 0 to 8 | idle between reads |
| data amplifiers (16) | set and reset NOR pull-ups xmsp2, xmrp2, stacked with long xmsp1, xmrp1 | 2.0 | 0.15 | 4.4/4.4/4.4 | 4 | sense nodes switch every read |
| data amplifiers (16) | output latch xmlp2, xmlp4 and Q driver xmdp | 2.0, 3.0 | 0.25 | 5.5/2.2/3.9 | 4 | output settles after SAE, with slack |
| replica amplifier | as the data amplifiers | 2.0, 3.0 | 0.15, 0.25 | 0.62/0.41/0.41 | 0 to 8 | as the data amplifiers |
| sum | | | | 513/510/539 | | |

The bounds add up to about 0.5 uA, while the leak bench measures about 0.2 uA, because the kit's wider devices leak less per micron than the 1 um device of the table: the 16 wordline pull-ups at 0.18 um, 339 nA by the table, raised the bench's figure by only 8 nA over 10 um pull-ups at 0.25 um (`signoff sim` at commits f614806 and 853ddac).

### Calibration logic

The state machine is `rtl/palcap_cal.sv`, mapped to sky130_fd_sc_hd by the stock OpenROAD flow (`make flow`, `scripts/flow.sh`). It runs on the falling edge of CLK, synchronises the release of RST_N with two flip-flops, and gates its outputs with RST_N so that they are defined while reset is held. The flow times it at 50 MHz at ss_n40C_1v44 and ff_n40C_1v95 with a 5% derate. OK must arrive within 6 ns of the rising edge, which leaves margin over the slowest replica read (2.7 ns at ss), and the outputs are budgeted to settle 4 ns before the next rising edge. At ss_100C_1v40 the routed block left 0.99 ns of setup slack, against 0.25 ns at ss_n40C_1v44, so the flow uses the cold corner.

| Figure | Limit | Value | Corner |
|---|---|---|---|
| Setup slack (logic_setup) | at least 0 ns | 0.2519 ns | ss_n40C_1v44 |
| Hold slack (logic_hold) | at least 0 ns | 0.1705 ns | ff_n40C_1v95 |
| Routing DRC and antenna violations (logic_route) | 0 | 0 | |

The figures are those of the flow bench (`signoff sim signoff/palcap.toml flow`), which prints them from the routed block's reports and then runs the reset test on the routed netlist in Icarus with the kit's cell models. The flow takes about 80 s of CPU.

### Stability and start-up

The macro contains no linear feedback amplifier, bias generator or other self-biased block, so it has no stability or start-up figure. Its sense amplifiers are clocked latches, whose offset and skew are given below, and its only start-up behaviour is the calibration above.

## Timed model

`rtl/palcap_model.sv` is a timed real-number SystemVerilog model of the macro with the same pins, plus STRIKE, STRIKE_WORD, STRIKE_BIT and the real input STRIKE_FC, which name a word, a bit and a charge. It holds the calibration RTL itself and follows the circuit with three equations. Its ten parameters are read from the file named by `+palcap_params`, and the model bench writes that file from its own block decks at the corner it runs.

Access from the rising edge is the delay line at the locked code, DLY to SAE, and SAE to Q, because the delay line starts from CLK beside the wordline:

    t_access = t_offset + code * t_step + t_dly_sae + t_sae_q

During calibration the replica's sense nodes split at the cell current over the bitline capacitance, from the wordline's arrival and behind the sense-node lag. A code passes when that split at its SAE exceeds the replica's skew:

    split(t) = (I_cell / C_bl) * (t - t_wordline - t_lag)
    pass(code) = split(t_offset + code * t_step + t_dly_sae) > skew

The logic then locks the first passing code plus one, or 15 with FAIL. A strike whose charge exceeds the extracted cell's critical charge at the present corner flips the addressed bit, and a smaller one leaves it.

| Parameter | Deck | tt, 1.8 V, 27 C |
|---|---|---|
| t_offset, CLK to DLY at code 0 | `benches/model_sae.sp`: least-squares line through all 16 codes | 462.1 ps |
| t_step | as above | 49.09 ps |
| t_dly_sae, into 17 amplifiers | as above, mean of 16 codes | 247.1 ps |
| t_sae_q, at 20 fF | as above, slower Q edge | 469.8 ps |
| t_wordline, CLK to the wordline at the replica column | `benches/model_wordline.sp` (latches, control, decoder, extracted array, replica column) | 889.5 ps |
| I_cell, replica column with its bitline 150 mV down | `benches/model_cell.sp` | 79.22 uA |
| C_bl, I_cell over the split's slope from 50 to 250 mV | `benches/model_wordline.sp` | 45.74 fF |
| t_lag, sense nodes behind the bitline split at the skew | as above | 96.4 ps |
| skew of the replica amplifier | `benches/model_skew.sp` | 217.4 mV |
| critical charge of the extracted cell | `benches/qcrit.sp` at the corner's own supply and temperature | 64.96 fC |

The model bench (`scripts/model_bench.py`, the command bench `model`) runs these decks through signoff's header and netlist, runs the model in Icarus, and at tt runs a short whole-macro reference (`benches/model_reference.sp`: calibration, two writes and four timed reads) in transistors. The parameters were printed by the model bench in `.ci/run` at commit be442d7.

| Figure | Model | Transistors | Row |
|---|---|---|---|
| Read access at tt | 1.670 ns | 1.646 ns | model_access: 1.458%, at most 15% |
| Lock code at tt | 10 | 10 | model_lock_code: 2 to 12 at every corner |
| Calibration cycles at tt | 12 | 12 | |
| Upset check | a strike 5% under the critical charge leaves the bit, 5% over flips it | | model_upset_check: 0 errors at every corner |

### Model sweep

`make sweep` runs the model bench at each process corner over three supplies and three temperatures (`scripts/sweep.sh`, corners in `tests/sweep.toml`), each point with its own block decks and without the whole-macro reference, and `scripts/sweep_table.py` writes the table. The run below is `make sweep` at commit c8fd054, 45 points with 7 jobs, and has not been repeated since the third pass on the periphery (commit be442d7), which moved the lock codes up by one or two steps. Every point ran, none locked with FAIL, and each upset check was met. The last column is the smallest strike of a 5 fC grid from 5 to 200 fC that flipped a stored bit.

| Process | VDD (V) | Temp (C) | Lock code | FAIL | Access (ns) | Step (ps) | Skew (mV) | Qcrit (fC) | First upset on a 5 fC grid (fC) | Upset check |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.45 | -40 | 6 | 0 | 2.126 | 70.6 | 143.9 | 52.0 | 55 | met |
| tt | 1.45 | 27 | 7 | 0 | 2.038 | 67.1 | 155.4 | 51.1 | 55 | met |
| tt | 1.45 | 85 | 8 | 0 | 2.028 | 65.5 | 175.5 | 50.1 | 55 | met |
| tt | 1.8 | -40 | 8 | 0 | 1.285 | 42.2 | 194.3 | 65.9 | 70 | met |
| tt | 1.8 | 27 | 9 | 0 | 1.343 | 43.4 | 219.5 | 65.0 | 65 | met |
| tt | 1.8 | 85 | 9 | 0 | 1.368 | 44.5 | 242.0 | 63.7 | 65 | met |
| tt | 1.95 | -40 | 8 | 0 | 1.092 | 36.7 | 222.3 | 71.6 | 75 | met |
| tt | 1.95 | 27 | 9 | 0 | 1.170 | 38.3 | 256.8 | 70.8 | 75 | met |
| tt | 1.95 | 85 | 10 | 0 | 1.246 | 39.8 | 273.0 | 69.5 | 70 | met |
| ss | 1.45 | -40 | 6 | 0 | 2.721 | 87.5 | 142.2 | 57.6 | 60 | met |
| ss | 1.45 | 27 | 6 | 0 | 2.469 | 81.6 | 148.9 | 56.1 | 60 | met |
| ss | 1.45 | 85 | 7 | 0 | 2.418 | 79.4 | 165.3 | 54.7 | 55 | met |
| ss | 1.8 | -40 | 7 | 0 | 1.494 | 50.4 | 189.4 | 73.5 | 75 | met |
| ss | 1.8 | 27 | 8 | 0 | 1.566 | 51.7 | 215.8 | 71.5 | 75 | met |
| ss | 1.8 | 85 | 9 | 0 | 1.637 | 52.5 | 234.2 | 69.7 | 70 | met |
| ss | 1.95 | -40 | 8 | 0 | 1.300 | 42.8 | 211.3 | 80.3 | 85 | met |
| ss | 1.95 | 27 | 9 | 0 | 1.389 | 44.7 | 243.7 | 78.0 | 80 | met |
| ss | 1.95 | 85 | 9 | 0 | 1.428 | 46.2 | 259.5 | 76.1 | 80 | met |
| ff | 1.45 | -40 | 7 | 0 | 1.762 | 59.6 | 143.5 | 46.1 | 50 | met |
| ff | 1.45 | 27 | 8 | 0 | 1.722 | 56.1 | 165.9 | 46.2 | 50 | met |
| ff | 1.45 | 85 | 8 | 0 | 1.682 | 55.2 | 183.9 | 45.7 | 50 | met |
| ff | 1.8 | -40 | 8 | 0 | 1.095 | 37.2 | 200.4 | 58.5 | 60 | met |
| ff | 1.8 | 27 | 9 | 0 | 1.153 | 38.5 | 232.2 | 58.3 | 60 | met |
| ff | 1.8 | 85 | 9 | 0 | 1.172 | 38.9 | 254.5 | 58.0 | 60 | met |
| ff | 1.95 | -40 | 9 | 0 | 0.966 | 32.3 | 234.3 | 63.7 | 65 | met |
| ff | 1.95 | 27 | 9 | 0 | 1.006 | 33.5 | 257.1 | 63.3 | 65 | met |
| ff | 1.95 | 85 | 10 | 0 | 1.076 | 34.9 | 277.5 | 63.0 | 65 | met |
| sf | 1.45 | -40 | 6 | 0 | 2.270 | 75.8 | 148.3 | 55.4 | 60 | met |
| sf | 1.45 | 27 | 7 | 0 | 2.046 | 68.5 | 159.8 | 54.6 | 55 | met |
| sf | 1.45 | 85 | 8 | 0 | 1.977 | 65.2 | 178.7 | 53.8 | 55 | met |
| sf | 1.8 | -40 | 8 | 0 | 1.266 | 43.1 | 207.0 | 71.0 | 75 | met |
| sf | 1.8 | 27 | 9 | 0 | 1.313 | 43.4 | 227.5 | 69.9 | 70 | met |
| sf | 1.8 | 85 | 9 | 0 | 1.322 | 44.0 | 245.0 | 68.7 | 70 | met |
| sf | 1.95 | -40 | 8 | 0 | 1.090 | 37.9 | 218.7 | 77.5 | 80 | met |
| sf | 1.95 | 27 | 9 | 0 | 1.152 | 38.8 | 247.0 | 76.4 | 80 | met |
| sf | 1.95 | 85 | 10 | 0 | 1.206 | 39.1 | 272.9 | 75.1 | 80 | met |
| fs | 1.45 | -40 | 6 | 0 | 2.077 | 69.1 | 137.2 | 48.9 | 50 | met |
| fs | 1.45 | 27 | 7 | 0 | 2.078 | 68.0 | 151.6 | 47.9 | 50 | met |
| fs | 1.45 | 85 | 8 | 0 | 2.110 | 67.4 | 169.9 | 46.8 | 50 | met |
| fs | 1.8 | -40 | 8 | 0 | 1.298 | 41.8 | 198.1 | 61.1 | 65 | met |
| fs | 1.8 | 27 | 9 | 0 | 1.387 | 43.9 | 219.8 | 60.4 | 65 | met |
| fs | 1.8 | 85 | 9 | 0 | 1.424 | 45.4 | 235.1 | 59.2 | 60 | met |
| fs | 1.95 | -40 | 8 | 0 | 1.109 | 36.5 | 220.7 | 66.2 | 70 | met |
| fs | 1.95 | 27 | 9 | 0 | 1.214 | 39.2 | 238.8 | 65.5 | 70 | met |
| fs | 1.95 | 85 | 9 | 0 | 1.264 | 40.7 | 261.2 | 64.4 | 65 | met |

Slowest access: 2.721 ns at ss, 1.45 V, -40 C. Lock codes from 6 (tt, 1.45 V, -40 C) to 10 (tt, 1.95 V, 85 C). Points that gave no figure: 0 of 45.

At the lock's own corners the model agrees with the transistors of the macro bench to within one code and 2%. Both columns are from `.ci/run` at commit 90eb212, and the model's figures match the sweep's points at the same conditions:

| Corner | Model lock code | Transistor lock code | Model access | Transistor access |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 9 | 9 | 1.343 ns | 1.329 ns |
| ss, 1.45 V, -40 C | 6 | 6 | 2.721 ns | 2.705 ns |
| ff, 1.95 V, 85 C | 10 | 10 | 1.076 ns | 1.064 ns |
| sf, 1.45 V, -40 C | 6 | 7 | 2.270 ns | 2.313 ns |
| fs, 1.45 V, 85 C | 8 | 8 | 2.110 ns | 2.085 ns |

## Power and read timing

A cycle reads when CAL is high, or when EN is high and WE low. That one term starts the delay line, gates SAE and ends the read's wordline, so a write or an idle cycle fires no SAE and Q holds. The delay line is 16 steps behind an input section of three inverter pairs. The code selects the step at which the wave starts, the steps above it never switch, and every step returns to rest together when the read ends. A read's wordline ends from the first stage of SAE's own driver, through a stop gate on the wordline enable's last but one stage, so it falls just after SAE passes 90% of VDD, while a write keeps its wordline for the whole high phase. The amplifiers' pass devices are gated by ISO, which follows SAE in a read and stays high in writes and idle cycles, so the write bitlines no longer swing the sense nodes.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Wordline above 90% of VDD after SAE passes 90% (row wordline_hold) | 82 ps | 133.4 ps | 62.5 ps | 15 ps | 174.3 ps |
| Wordline under 10% of VDD after SAE passes 90% (row wordline_fall, at most 200 ps) | 194 ps | 309 ps, missed | 162 ps | 181 ps | 341 ps, missed |
| Wordline under 10% of VDD before PRE_N falls to 90% (row precharge_gap) | 361 ps | 797 ps | 288.3 ps | 761 ps | 603.5 ps |
| Lock code, calibration cycles | 10, 12 | 10, 12 | 10, 12 | 9, 11 | 9, 11 |
| Read access | 1.6478 ns | 3.663 ns | 1.2853 ns | 3.3133 ns | 2.5959 ns |
| Power, alternating reads and writes | 361.16 uW | 230.83 uW | 430.27 uW | 222.71 uW | 227.50 uW |
| Sense nodes under VDD in writes and idle cycles (row sense_write_drop) | 1.08 mV | 1.04 mV | 18.3 mV | 1.08 mV | 0.80 mV |
| Sense nodes apart at the start of a read (row sense_start_split) | 0.044 mV | 0.11 mV | 0.027 mV | 0.097 mV | 0.057 mV |

These figures are from `signoff sim signoff/palcap.toml macro` at commit 853ddac (schematic periphery, extracted array), with 0 errors and 32 of 32 reads timed at every corner, and `.ci/run` at commit be442d7, whose circuits are the same, printed the same figures. The wordline's fall misses its 200 ps at ss and fs, because the far-end wordline itself takes about 200 ps from 90% to 10% of VDD there, and its hold behind SAE spreads by about 160 ps across the corners (see the design failures and `signoff/pending`). The lock codes are two steps above those before the third pass at tt, ss, ff and sf, one step at fs. Before the third pass the macro bench at commit 572da75 gave lock codes 8, 8, 8, 7 and 8, access 1.4911, 3.343, 1.172, 3.0549 and 2.426 ns, and 366.22 uW at tt.

The supply power by block was taken over the macro bench's power window at tt with `scripts/block_supply.py`, which gives each block's supply a 1 mOhm tap in a scratch copy of the core (`python3 scripts/block_supply.py macro --corner tt --blocks all`). The blocks add up to the bench's own total in both runs. The third pass changed the column "After" from the column "Before".

| Block | Before (uW, commit deaf329) | After (uW, commit 853ddac) |
|---|---|---|
| input latches (22) | 16.15 | 17.17 |
| control | 59.60 | 66.91 |
| delay line | 36.81 | 28.75 |
| decoder | 14.10 | 14.37 |
| array | 70.89 | 79.66 |
| replica column | 0.00 | 0.00 |
| precharge (17) | 85.21 | 69.25 |
| write drivers (16) | 1.42 | 1.44 |
| data amplifiers (16) | 78.84 | 78.98 |
| replica amplifier | 3.16 | 4.63 |
| total | 366.20 | 361.16 |

The read wordline that falls just after SAE saves 16 uW of precharge, because a read's bitline now stops near 0.3 V at ss instead of near VSS, and the delay line's narrower steps save 8 uW (1.06 pJ a read at code 8 at tt against 1.50 pJ, delay bench). The control block, which now also drives ISO and the wordline's stop, rose by 7 uW, and the array by 9 uW with the lock code at tt at 10 against 8, which keeps each read's wordline up about two steps longer. The amplifiers' total hardly moved (78.84 to 78.98 uW) with their isolation in writes and their longer output devices. The target of 340 uW at tt is missed and stands in `signoff/pending`; the row power (400 uW) is met.

The hold leakage by block at ff before the second pass was 1.16 uA in the latches, 1.28 uA in the control block, 1.80 uA in the delay line, 2.81 uA in the decoder, 2.52 uA in the data amplifiers and 0.22 uA in the replica amplifier, with 3.6 nA in the array (`scripts/block_supply.py leak` at commit 65d4370, 9.80 uA in all from a converged operating point). The delay line now draws about 28 nA at rest at ff in each hold state (a scratch copy of the leak bench with the delay line on its own supply, commit 8b46b52).

![Read at ss](palcap_read_ss.png)

![Read at ff](palcap_read_ff.png)

The read plots are from the model reference deck, run with `signoff sim tests/plots.toml plot_read --corner C` at ss and ff at commit 853ddac and plotted with `scripts/plots.py read --last-read`. They show the last read of the run: the wordline falls just after SAE, the read bitline stops near 0.3 V at ss, and the high bitline's dip at SAE, common to both bitlines, stays as the design review's F2 leaves it.

## Capacitor connection

The two capacitors of a cell are connected across Q and QB and not from each node to a rail. A strike must then move a node by about VDD against the capacitor, because the other node moves the opposite way, while against a capacitor to a rail it need only move the node by about VDD/2. The drawn plates are the same in both connections, so the two were compared on equal capacitance at tt.

| Connection | Critical charge, 1.45 V, 85 C | Ratio over the plain cell, 1.8 V, 27 C |
|---|---|---|
| Across Q and QB (palcap_cell) | 44.04 fC | 3.31 |
| Each node to VSS (`tests/cases/palcap_cell_rail.spice`) | 22.76 fC | 1.75 |

Both rows are from `signoff sim signoff/palcap.toml qcrit qcrit_ratio --corner tt --schematic` at commit a7c5caf, once on the schematic cells and once on a copy whose palcap_cell is the rail variant. The rail variant still carries the wire estimates that the product schematic has since dropped, of which only 0.1 fF from each bitline to its node bears on the critical charge. The schematic was used because the configuration otherwise simulates the extraction of the drawn cell, which is the same in both copies. The drawn cell across Q and QB gives 50.08 fC and a ratio of 2.78 at tt (Specification).

## Specification

Every figure is at the corner's process and its resistor and MIM corner. Rows without their own conditions run at each corner's supply and temperature, as listed under Calibration. The figures are listed in the order tt, ss, ff, sf, fs. One run printed the table and another made the plot below:

- CI: `.ci/run` (`make test`) on a clean clone of commit be442d7, which ended in SIGNOFF OPEN for `signoff/palcap.toml`, with the project's row wordline_fall missed at ss and fs and listed in `signoff/pending`, and in SIGNOFF PASS for `signoff/palcap_array.toml`. The critical charge, its ratio and the read SNM rows were not changed by the third pass, which changed the periphery alone.
- Plots: the critical-charge plot below, from `make plots` at commit a7c5caf, which runs `signoff sim signoff/palcap.toml qcrit --corner C` and `signoff sim signoff/palcap.toml qcrit_ratio --corner C` at each corner.

"Extracted" means Magic's extraction of the drawn array and cells (capacitance only) with the schematic periphery, "schematic" the schematic cells.

| Row | Figure | Limit | Value | Conditions | Source | Calibration | Run |
|---|---|---|---|---|---|---|---|
| function_tt | wrong bits, checkerboard and inverse over all 16 words | 0 | 0 | tt | extracted | after | CI |
| function | wrong bits, as above | 0 | 0, 0, 0, 0, 0 | each corner | extracted | after | CI |
| read_access | CLK to slowest Q | at most 8 ns | 1.6478, 3.663, 1.2853, 3.3133, 2.5959 ns | each corner, 32 of 32 reads timed | extracted | after | CI |
| power | supply power, alternating reads and writes at 50 MHz, calibration logic excluded | at most 400 uW at tt | 361.16 uW at tt, and 230.83, 430.27, 222.71 and 227.50 uW at the other corners, which the row does not cover | each corner | extracted | after | CI |
| bitline_split | smallest bitline split at sense enable, worst column | at least 100 mV | -40 C: 462.4, 519.6, 494.2, 645.1, 349.4 mV; 85 C: 332.7, 365.1, 355.1, 395.8, 281.2 mV | 1.45 V | extracted | after | CI |
| qcrit | hold critical charge, worst node, state and polarity | at least 12 fC | 50.08, 54.73, 45.73, 53.79, 46.81 fC | 1.45 V, 85 C | extracted | none, cell alone | CI |
| qcrit_stretch (stretch) | as qcrit | at least 16 fC | as qcrit, met | 1.45 V, 85 C | extracted | none, cell alone | CI |
| qcrit_ratio | critical charge over that of palcap_cell_plain | at least 2 | 2.78, 3.15, 2.43, 3.17, 2.45 | 1.8 V, 27 C | extracted | none, cell alone | CI |
| read_snm_mean | read SNM, mean of 100 mismatch samples | at least 30 mV | -40 C: 309.2, 321.9, 296.6, 261.1, 350.7 mV; 85 C: 308.3, 324.7, 291.7, 260.8, 350.3 mV | 1.45 V | extracted cell (DC, so the drawn devices alone) | none, cell alone | CI |
| read_snm_sigma | read SNM, sigma of 100 mismatch samples | at most 173.75 mV | -40 C: 7.55, 7.49, 7.58, 7.55, 7.62 mV; 85 C: 7.44, 7.40, 7.45, 7.50, 7.41 mV | 1.45 V | extracted cell | none, cell alone | CI |
| read_snm_4sigma (goal) | mean minus 4 sigma | at least 30 mV | -40 C: 279.0, 291.9, 266.3, 230.9, 320.2 mV; 85 C: 278.6, 295.1, 262.0, 230.8, 320.7 mV | 1.45 V | extracted cell | none, cell alone | CI |
| model_access | model read access against the transistors | at most 15% | 1.458% (model 1.670 ns, transistors 1.646 ns) | tt | model against extracted | after | CI |
| logic_bench | failed cases of the logic testbench around the model and of the RTL's own testbench | 0 | 0 of 42 | | model and RTL in Icarus | the calibration itself | CI |
| logic_setup | worst setup slack of the routed calibration logic at 50 MHz | at least 0 ns | 0.2519 ns | ss_n40C_1v44, 5% derate | routed netlist | | CI |
| logic_hold | worst hold slack of the routed calibration logic | at least 0 ns | 0.1705 ns | ff_n40C_1v95, 5% derate | routed netlist | | CI |
| logic_route | router rule and antenna violations | 0 | 0 | | routed layout | | CI |
| hold_leakage (stretch) | largest supply current of three hold states, clock stopped low | at most 1 uA at ff | 0.219 uA, met | ff | extracted | none, lock code set in each state | CI |

The read SNM is smallest at sf. The critical charge and its ratio are lowest at ff and fs, the two corners with low MIM capacitance. The hold leakage meets its stretch limit since the third pass chose each off PMOS's channel length (see Hold leakage by device).

### Project rows

The project adds these rows, four for the blocks that calibration relies on and two that run the model at every corner, together with the macro bench's rows on the read wordline, the lock code and the sense nodes, which are given under Power and read timing (wordline_hold, wordline_fall, precharge_gap, lock_code, sense_write_drop, sense_start_split). The offset bench takes its temperature from the corner and its supply from the row.

| Row | Figure | Limit | Value | Conditions | Source | Calibration | Run |
|---|---|---|---|---|---|---|---|
| sense_offset_sigma | input offset sigma of palcap_sense, 30 samples | at most 15 mV | 7.60, 7.64, 7.77, 7.33, 7.86 mV | 1.45 V, corner temperature | schematic | none, block alone | CI |
| replica_skew | smallest skew of palcap_sense_replica toward the wrong answer, 30 samples | at least 120 mV | 143.4, 129.5, 169.2, 128.1, 156.0 mV | 1.45 V, corner temperature | schematic | none, block alone | CI |
| delay_step | mean step of the sense-enable delay line | 35 to 50 ps at tt | 47.79 ps (363.8 ps at code 0, 1080.7 ps at code 15) | tt | schematic | none, block alone | CI |
| cosim_cycles | falling edges from reset release to READY for a first pass at code 5 | exactly 8 | 8 | tt | RTL in Icarus through d_cosim | the calibration itself | CI |
| model_lock_code | model's lock code from the corner's own block decks | 2 to 12 | 10, 9, 10, 9, 10 | each corner | model | the calibration itself | CI |
| model_upset_check | wrong results of the model's upset check | 0 | 0 at every corner | each corner | model | none | CI |

### Critical charge

![Critical charge at each corner against the plain cell](palcap_qcrit.png)

The bars were plotted by `scripts/plots.py qcrit` from the qcrit_ratio and qcrit runs of `make plots` at commit a7c5caf.

### Read butterfly

![Read butterfly of the bitcell](palcap_butterfly.png)

The curves were plotted by `scripts/plots.py butterfly` from `signoff sim tests/plots.toml plot_butterfly --corner tt`, once at the corner's 1.8 V and 27 C and once with `--at vdd=1.45 --at temp=-40,85`, in `make plots` at commit a7c5caf on the extracted cell without mismatch. The square in each lobe is the largest that fits between the two curves, and the smaller one is the read SNM. Its figures (373, 315 and 315 mV) agree with the snm bench without mismatch (372.9, 315.5 and 314.8 mV).

### Read waveform and lock code

![Last read of the whole-macro reference at tt](palcap_read.png)

The waveforms are those of the model bench's whole-macro reference in `.ci/run` at commit e963cfe (tt, 1.8 V, 27 C, extracted array), cut to its last read (word 1, so wl1 rises) and plotted by `make plots-read` with `scripts/plots.py read --last-read`. Q0 crosses VDD/2 1.316 ns after CLK, and the slowest bit of the reference's four reads 1.3274 ns after it. The replica bitline falls while its partner stays high, and SAE fires once the split has passed the replica's skew and the margin step.

![Lock code of the model and of the transistors at each corner](palcap_lock.png)

The lock codes were read from the macro and model benches of `.ci/run` at commit e963cfe and plotted by `make plots-lock` with `scripts/plots.py lock`. The model locks the transistors' code at four corners and one code early at sf.

## Layout

The bitcell measures 4.01 by 5.5 um (22.06 um2) and holds the six devices under two plates of 2.26 by 1.27 um. The array measures 65.56 by 88 um (5,769.3 um2) with its rail straps. Odd rows are mirrored so that neighbouring rows share a rail and the n-well.

![palcap_cell layout](palcap_cell_layout.png)

The cell was plotted with `klayout -zz -r scripts/plot_layout.py` from the layout that commit aa0c80f draws, and `make plots` at commit a7c5caf wrote the same image.

![palcap_array layout](palcap_array_layout.png)

The array was plotted with `klayout -zz -r scripts/plot_layout.py -rd gds=build/gds/palcap_array.gds -rd text=false -rd size=450x600` in `make plots` at commit a7c5caf, with the wells, implants and labels hidden.

DRC with the KLayout deck and Magic's full rules found no violation in the cell, the plain cell or the array, and LVS matched all three (`signoff run signoff/palcap_array.toml` at commit b86c322, SIGNOFF PASS).
