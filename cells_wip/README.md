# Cells not yet in the library

Sources whose layout does not yet come out of the converter. `make` does not read this
folder; a cell moves to `cells/<cell>/` once it is clean in the kit's DRC and LVS.

- `omw_dfrtp_1.cdl`: D flip-flop, rising edge, asynchronous active-low reset. 42 devices,
  15 columns; the in-cell router does not converge on it yet (a handful of clashes remain
  between clock and data nets at every spread tried, with and without Metal2).
