# Clock divider bench: a change on a clock edge read as a failure

## Failure

The logic bench's reference model lets clk_out keep its old mode for a while after div or rst_n changes, and checks every high or low time that ends inside that window against the old mode. The window first ran to 2.5 clock periods after the change, end included.

When a change lands exactly on a rising edge of clk, Icarus can let the first synchroniser flop take the new value at that same edge. The select then moves 1.5 periods after the change, and the first phase that differs from the old mode ends exactly 2.5 periods after it. With the end included, the bench counted that phase as a failure of the old mode although the RTL did what the divider must do.

The fixed seeds of the bench never put a change exactly on an edge, so its own runs did not show this. It showed in a stress run of the bench with every change of div and rst_n placed on a clock edge (one wait in ten left free, four seeds of 25,000 periods), which counted 309 failures on the unchanged RTL.

## Fix

The old-mode window now ends just before 2.5 periods after the change. The same stress run then counted no failure. With the fix we also tightened the model's latency for the new mode from 4 to 3.5 periods, the most that the two flops and the wait for both clocks low can take, and the stress run again counted no failure.
