# Dynamic hold of the TSPC cells

A made-up report of two cells, with a limit line that lacks a column.

## Limits

| cell | CLK phase | limit | note | process | stored value | D in the phase |
|---|---|---|---|---|---|---|
| ep_tspc_dff | low | 18.4 us |  | sf | 0 | 0 |
| ep_tspc_dff | high | 22.9 us | | sf | 1 |
| ep_tspc_latch | low | 10000 us | held at the longest phase tried | every | both | any |
| ep_tspc_latch | high | 19.0 us |  | sf | 1 | 1 |

## Limits of each state

| cell | CLK phase | stored value | D in the phase | limit | note | process |
|---|---|---|---|---|---|---|
| ep_tspc_dff | low | 0 | 0 | 18.4 us |  | sf |
| ep_tspc_dff | low | 0 | 1 | 18.5 us |  | sf |
| ep_tspc_dff | low | 1 | 0 | 10000 us | held at the longest phase tried | every |
| ep_tspc_dff | low | 1 | 1 | 10000 us | held at the longest phase tried | every |
| ep_tspc_dff | high | 0 | 0 | 10000 us | held at the longest phase tried | every |
| ep_tspc_dff | high | 0 | 1 | 10000 us | held at the longest phase tried | every |
| ep_tspc_dff | high | 1 | 0 | 27.8 us |  | sf |
| ep_tspc_dff | high | 1 | 1 | 22.9 us |  | sf |
| ep_tspc_latch | low | 0 | 0 | 10000 us | held at the longest phase tried | every |
| ep_tspc_latch | low | 1 | 1 | 10000 us | held at the longest phase tried | every |
| ep_tspc_latch | high | 0 | 0 | 10000 us | held at the longest phase tried | every |
| ep_tspc_latch | high | 0 | 1 | 10000 us | held at the longest phase tried | every |
| ep_tspc_latch | high | 1 | 0 | 23.7 us |  | sf |
| ep_tspc_latch | high | 1 | 1 | 19.0 us |  | sf |

## Measurements

| cell | CLK phase | stored value | D in the phase | process | held for | note |
|---|---|---|---|---|---|---|
| ep_tspc_dff | low | 0 | 0 | tt | 94.0 us |  |
| ep_tspc_dff | low | 0 | 0 | sf | 18.4 us |  |
| ep_tspc_dff | low | 0 | 1 | tt | 94.3 us |  |
| ep_tspc_dff | low | 0 | 1 | sf | 18.5 us |  |
| ep_tspc_dff | low | 1 | 0 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_dff | low | 1 | 1 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_dff | high | 0 | 0 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_dff | high | 0 | 1 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_dff | high | 1 | 0 | sf | 27.8 us |  |
| ep_tspc_dff | high | 1 | 1 | sf | 22.9 us |  |
| ep_tspc_latch | low | 0 | 0 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_latch | low | 1 | 1 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_latch | high | 0 | 0 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_latch | high | 0 | 1 | sf | 10000 us | held at the longest phase tried |
| ep_tspc_latch | high | 1 | 0 | sf | 23.7 us |  |
| ep_tspc_latch | high | 1 | 1 | sf | 19.0 us |  |

## Netlists

| netlist | sha256 |
|---|---|
| ep_tspc_dff | 08a5e77f7ea3309295bde7c521756d7d02f59d176d71289c2ea5bffdd40e882c |
