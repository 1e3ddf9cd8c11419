# Overload and bad inputs

These cases lie outside the specification's range or its normal sequence, so no row of
the sign-off holds them. `make overload` runs them at the typical corner (tt, 1.8 V, 27 C)
through `signoff sim`, with the first integrator from its extracted layout and every other
block from its schematic, and the logic in d_cosim as in the convert bench. They take
about 50 minutes of CPU time and are not part of CI. The figures below come from one
such run of each deck on the sources of the commit that added them, and every case
behaved as intended.

| Case | Deck | Expected | Result |
|---|---|---|---|
| A 3.0 pF conversion, then one at 1.5 pF | overload_reset | the first code saturates at 32767, the second reads 1.5 pF within the 2% of full scale of row convert_typ | first code 32767, second code 114 (0.35% of full scale) |
| Enable dropped 100 counted cycles into a conversion at 2.0 pF, raised again 16 us later | overload_abort | data-ready stays low until the next conversion ends, the analog part sleeps, the next code is correct | data-ready rose once, 260.06 us after enable rose again, the supply current 10 us after the drop was 0.0011 uA, and the code was 16472 against 16384 (0.27% of full scale) |
| A conversion at 0.9 pF | convert at cx = 0.9p | a code below that at 1.0 pF (-16286), no wrap | -19560 against -19661 (0.31% of full scale) |
| A conversion at 2.1 pF | convert at cx = 2.1p | a code above that at 2.0 pF, no wrap | 19748 against 19661 (0.27% of full scale) |

The codes at 1.0 and 2.0 pF that the range case compares with come from the convert
bench at the same corner (-16286 at 1.0 pF from `signoff sim signoff/cdc.toml convert
--corner tt --at cx=1.0p`, and 16472 at 2.0 pF from the restarted conversion above), so
the code rises with Cx from 0.9 to 2.1 pF and keeps its sign throughout.

## How the decks make each case

overload_reset puts a second 1.5 pF sensor plate with its own 1 kOhm beside the bench
sensor. A bench switch joins its drive plate to drv for the first conversion and grounds
it once enable has fallen, so the sensor reads 3.0 pF and then 1.5 pF. In the second
conversion the grounded plate stays on the sense node as 1.5 pF of extra pad. Enable
falls 8.5 us after the first data-ready and rises again just before clock edge 281.

overload_abort drops enable 100 counted cycles into the conversion, 105.45 us after it
rose, and raises it again 16 us later. The harness's enable source takes both times as
parameters, which the deck sets after including the harness.

The supply current is the analog supply's, averaged over 1 us from 10 us after the event,
as in row sleep_after.
