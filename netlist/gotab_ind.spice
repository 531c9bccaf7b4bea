* GOTAB lumped inductor, Q 10 at 2.44 GHz
* Half the carrier loss sits in series and is present at DC, so a collector feed drops voltage.
* The other half sits in parallel, as substrate loss.
.subckt gotab_ind p m l=1n
.param wcarrier = {2*3.14159265*2.44e9}
lcore p series {l}
rseries series m {wcarrier*l/20}
rshunt p m {20*wcarrier*l}
.ends gotab_ind
