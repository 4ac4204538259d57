* rx_pad: input pad with the kit ESD diodes

.subckt rx_pad PAD CORE VDD VSS
xesd_high VDD PAD VSS diodevdd_2kv ; about 26 fF at 0.8 V
xesd_low VDD PAD VSS diodevss_2kv ; about 26 fF at 0.8 V
cwpad PAD VSS 130f ; estimated wire load for the pad metal, since the kit bondpad model is empty (about 200 fF with the diodes)
xstrap PAD CORE VSS rppd w=100u l=0.5u ; about 2 ohm, the short strap from the pad to the termination
.ends rx_pad
