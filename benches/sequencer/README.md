# Sequencer verification

The sequencer (`rtl/sequencer.sv`) makes the eleven switch phases and VALID of the frame timing table in the architecture document. Its own checks are a self-checking testbench against a reference model, a reset test and a run through the kit's stock OpenROAD flow. Each is a command bench of the sign-off configuration and a make target.

| target | command bench | figures |
|---|---|---|
| `make sequencer-bench` | sequencer_bench | failures |
| `make sequencer-reset` | sequencer_reset | unknown_outputs |
| `make sequencer-flow` | sequencer_flow | violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |

The run folders are under `build/sequencer/`. Set `SEQUENCER_RUNS` to move them, for example `make sequencer-flow SEQUENCER_RUNS=build/mine`.

## Testbench

`sequencer_model.sv` holds the frame timing table as written in the architecture document, in cycles, and steps a half-cycle position on every clock edge. While RST_N is low it gives the safe state (int_park, int_rst, int_gnd, cds_az and cds_clamp closed). The release is retimed by two rising edges, and the frame resumes at cycle 8.5 on the falling edge after them. int_gnd stays closed through that first half cycle because the table closes it again at cycle 9.

`sequencer_tb.sv` runs Icarus for about 18 frames. RST_N is asserted and released eight times, at different points of the frame and at both clock levels, including a 3 ns pulse and releases 1 ns before and 1 ns after a rising edge. The outputs are compared with the model 1 ps after every clock and reset edge and in the middle of every half cycle. Each of the following counts as one failure:

- a phase or VALID that differs from the model,
- two partners of a break-before-make pair (int_in and int_park, int_fb and int_gnd, cds_trk and cds_clamp, cds_shg and cds_shr) closed together,
- one partner closing on the edge where the other opens, so the pair has no gap,
- a phase that moves while VALID stays high,
- a VALID that rises before the outputs have shown sample 1, the end of the window and sample 2 since the last reset.

The gap check is not applied at the instant RST_N is asserted, because the asynchronous reset moves both partners of a pair at once. The testbench stops with an error, and prints no count, if its stimulus missed a clock level or an output never toggled.

`sequencer_names.sv` names the bits of the output vector for the messages of both testbenches.

## Reset test

`sequencer_reset_tb.sv` starts with RST_N unknown, drives it low with CLK stopped and then runs eight clock cycles with RST_N still low. It counts the outputs that were ever unknown. `tests/test_sequencer_reset.py` applies `tests/faults/sequencer_ped_unreset.patch`, which leaves int_ped out of reset, and expects a count of one.

## Flow

`mazer/sequencer_flow.py` runs ORFS (`$FLOW_HOME`, platform sky130hd) on the settings in `flow/sequencer/config.mk` and then times the routed block once at each corner with only that corner's Liberty loaded. It fails, and prints no figure, when the flow, a report or a section of one is missing or unreadable.

| corner | Liberty | use |
|---|---|---|
| slow | ss, -40 C, 1.60 V | setup, below the 1.71 V of the slow analog corner |
| fast | ff, -40 C, 1.95 V | hold, the fastest view at the supply nearest 1.89 V |

The clock is 16 MHz with 2 ns edges. `flow/sequencer/sequencer.sdc` applies a 5% early and late derate to cells and wires, and the parasitics come from the flow's OpenRCX extraction with the platform's single set of rules. Every phase must settle within 5 ns of the CLK edge that launches it, so both register banks and the three mixed-edge gates (cds_shg, cds_shr, int_gnd) are timed paths. The script checks that each output is timed, and that the mixed-edge outputs are timed from both edges. Violations are the detailed router's count after its last pass plus the nets of the final antenna check.
