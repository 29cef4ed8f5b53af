# Haktap

A made-up opening for the datasheet's tests.

## Block diagram

```
ckin -> div2 -> line -> p0..p15
```

## Logic

| port | direction | meaning |
|---|---|---|
| clk | in | clk_logic |
| awake | out | !(stby & asleep) \| !rst_n |

Registers:

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 3 | LOCK_N | [7:0] | 16 | made up |
| 4 | LOSS_N | [7:0] | 4 | made up |
| 5 | SETTLE | [7:0] | 8 | made up |
| 6 | WAKE_N | [7:0] | 16 | made up |
| 7 | ID | [7:0] | 0x48 | made up |

Sequence:

| step | cycles | what happens |
|---|---|---|
| reset | any | made up |
| release | 2 | made up |
| VCRST | 2 | made up |
| SETTLE | 8 | made up |
| DECIDE | 3 | made up |
| TRACK | 16 | made up |

A made-up paragraph after the sequence.

## Blocks and ports

| block | ports | operation |
|---|---|---|
| haktap_core | ckin p0..p15 vdd vss | made up |
