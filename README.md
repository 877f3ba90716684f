# PALCAP

PALCAP is a 16-word by 16-bit radiation-tolerant SRAM macro on SKY130 for a space image sensor. Each bitcell is a 6T cell with two cap_mim_m3_1 capacitors drawn over it and connected across its storage nodes, which raises the charge that a particle strike must deposit to flip it. The periphery is plain CMOS. A SystemVerilog state machine calibrates the sense-enable delay at power-up, because the capacitor moves the read timing. The macro runs at 50 MHz from 1.45 to 1.95 V and from -40 to 85 C.

```
           A[3:0] D[15:0] WE EN                      CLK   RST_N
              |      |     |                          |      |
         +----v------v-----v----+   PRE_N WLEN    +---v------v---+
         | input latches (22)   |<----------------| ctrl         |
         +----+------+----------+   WEN_I SAE     +--+-----^--+--+
              |      |                              |     |  | CODE[3:0] CAL
   +----------v-+  +-v-----------------------------+|  +--+--v--+   +-----------+
   | decoder    |  | precharge and equalise x17    ||  | delay   |   | palcap_cal|
   | NAND tree  |  +-------------------------------+|  | 16 taps |   | (SV, FSM) |
   | WL drivers |==| 16 x 16 array  | replica column||  +---------+   +--^-----+--+
   +------------+  | (6T + MIM)     | (fixed 0)     ||                   |OK    |READY
                   +-------------------------------+|                   |      |FAIL
                   | write drivers x16             |<+                  |      |CODE
                   | sense amps x16 | skewed replica SA x1 +------------+      v
                   +-----------------+-------------+
                                     v Q[15:0]
```

## Results

RESULTS_TABLE

## Commands

You need ngspice 45, Icarus Verilog 13, Python 3, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the project against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | builds the calibration logic and runs the whole-macro bench at tt, printing its figures |
| `make test` | builds everything from source, runs the project's own tests, runs `signoff run` on each configuration in `signoff/`, and prints the open list |
| `make capcompare` | runs the critical-charge benches at tt for the cell with its capacitors across Q and QB and for a copy with the same plates taken to VSS |

`.ci/run` installs what the build needs and calls `make test`.

## Operation

The clock's high phase is the access and its low phase is the precharge. At the rising edge the input latches close, precharge turns off, and WLEN raises the addressed wordline. A write pulls BL or BLB of every column to VSS. A read fires all 17 sense amplifiers when the delay line's output arrives, and each output latch holds its result until the next read. At the falling edge the wordline and SAE fall, and precharge returns once the wordline is off.

While READY is low the state machine holds CAL high, which forces a read of word 0 in every cycle. At each falling edge it samples OK, the replica amplifier's result, and steps the delay code. The first passing code is raised by one step and locked, and READY rises. If code 15 is the first to pass, or no code passes, code 15 is locked and FAIL rises with READY. A new reset starts a new calibration.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz clock, the high phase is the access |
| RST_N | input | asynchronous reset, low starts a calibration |
| EN | input | access enable, sampled at the rising edge |
| WE | input | 1 writes D to word A, 0 reads word A |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| READY | output | calibration locked |
| FAIL | output | no code resolved the replica, code 15 locked |
| CODE[3:0] | output | locked delay code |
| VDD, VSS | supply | 1.45 to 1.95 V |

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, with the reasons for its sizes beside the devices |
| `rtl/palcap_cal.sv` | calibration state machine |
| `benches/` | ngspice decks, one for each row of the specification and the project's own rows |
| `scripts/gen_benches.py` | writes the macro, split and leak decks from one access schedule |
| `signoff/` | the sign-off configuration, the copied limits and the open list |
| `tests/` | the state machine's Icarus testbench, the schedule generator's tests, and test cases |
| `doc/design_review.rst` | the findings of the plan's review and the test or run that covers each |
| `doc/failures.md` | design failures met so far, with cause and fix |
