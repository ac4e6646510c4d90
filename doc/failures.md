# Design failures

Each entry is a failure met while designing leeharv, with its cause and the fix.

## FIRE cleared by a PK bounce during the one-shot

The sequencer testbench (tests/lh_seq_tb.sv, with 3 mV of bursty noise on CP_PK) saw FIRE drop 2 us after it rose, with no END, so the event was cut short. A PK fall during the one-shot clocked ARMED low (its input is low while FIRE is set), and the next PK rise clocked FIRE from ARMED, which was now low. FIRE now holds itself until END clears it.
