# False ones after the LO starts

The first decode runs read 1111 for 1011 at tt, ss_hot and ff_hot, and `data` went high about 0.18 us after the LO started and stayed high until 0.9 us, before any burst. The benches parked the LO with lo_p low and lo_n high, so the operating point charged the two gate coupling capacitors to opposite levels. When the LO started, the mean of one switch gate jumped up by vdd/2 and the other's down by vdd/2, and both decayed back to the gate bias with the 20 kohm and 1 pF time constant. For about 0.1 us one switch was fully on while the other never turned on, and the unbalanced charge gave a 74 mV differential step at the TIA output. The VGA turned that into a 0.56 V pulse and, through its input coupling, a -53 mV tail lasting about 1.5 us, which the envelope detector read as signal. The first fix only started the burst 1.5 us after the LO.

The LO is now parked with both phases high while it is stopped, which is the off state a user must give the LO inputs. Both gate means then move together, the start is common mode, and the VGA output stays within 0.2 mV of rest from the first LO cycle. The first gate swing also stays at 1.94 V at tt, where the opposite parking took one gate to 2.78 V for the first cycles. The decode benches now start the burst 0.2 us after the LO, once the gate bias has settled, and the decode figure counts any one before the burst as an error.

The figures are schematic, from design-aid copies of the decode deck at tt with the LO running and no burst for 1.5 us, one with each parking (`signoff sim` header, first-cut TIA).
