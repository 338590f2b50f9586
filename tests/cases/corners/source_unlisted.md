# Corners report

## Rows

| row | state | ff |
|---|---|---|
| chain_mc00 | met | 9 |

## Liberty

| file | sha256 |
|---|---|
| lib/corners/ep_weave__ff.lib | 86d074c44e41d673af27984f4e8c69e59f8ea2a24de208565c937c9abb340bfc |
| lib/corners/ep_weave_gdi__ff.lib | b6056cabd2fce128c55ca2f2afe2041c96e590de44cd2023a156c7e5a268a867 |

## Netlists

| netlist | sha256 |
|---|---|
| a | e1445a1d72c615cb5c69b772d6ca6c201561c77fc63ede94c6bce74cfb55b027 |
| b | 447a6177dea4bdaf638820e99fca6c55d3ffc0ee3d80b6ebb455648da768e082 |

## Sources

| file | sha256 |
|---|---|
| char/one.tcl | 54c592ac3a26758bdc4232b5a2f32eed508b2b3c48bc3b177eae44a5b47bd0c8 |
| inputs/corners.toml | 7ba16cd80fe54cc3e79d059f4b850fd65e9635cc6c7e2ff790328ccaba864726 |
