# Logic bench inputs

The logic bench runs the loop model with the Verilated `ctrl` on these block-bench figures, one folder per corner, each with `params.txt`, `bands.csv` and `charge.csv` as the loop model reads them. They were written by `collect.sh` from the runs below, all on the schematic, and are not edited by hand.

| Corner | Band curves | VCO figures in `params.txt` | Other figures and `charge.csv` | Command |
|---|---|---|---|---|
| tt | loop bench at tt | the same run | the same run | `collect.sh tt TT_RUN` |
| ss | vco bench at ss | tt run | tt run | `collect.sh ss TT_RUN SS_RUN bands-only` |
| ff | vco bench at ff | the ff run | tt run | `collect.sh ff TT_RUN FF_RUN` |

The tt run is `signoff sim signoff/girquad.toml loop --corner tt` on the tree at commit 0fd557d, of which only the block benches and `params.txt` are used. The ff run is `signoff sim signoff/girquad.toml vco --corner ff` on the tree at commit 8a93cc2. The ss curves come from `benches/vco.sh` run at ss outside signoff at commit 87790ff, which left no figures, so the ss folder keeps the tt VCO figures (vref, vmid, compliance, Kvp, Kvi, lock vint and band) beside its own curves.

The VCO's own names in `params.txt` are vref, vmid, compliance, Kvp, Kvi, the lock vint and the lock band. The bench's cases that place the band set at a chosen offset scale the tt curves.
