* Sensor bench model: 2 kOhm bridge at 1.2 V excitation

* One EMF source drives all four arms, each with half of it, so the bridge's
* differential output equals v(emf). 0.85 Vrms/T maps the field onto it.
.subckt bridge exc emf bridge_p bridge_n vss noisy=1
rtop_p exc top_p 2k noisy={noisy}
etop_p top_p bridge_p emf vss -0.5
rbottom_p bottom_p vss 2k noisy={noisy}
ebottom_p bridge_p bottom_p emf vss 0.5
rtop_n exc top_n 2k noisy={noisy}
etop_n top_n bridge_n emf vss 0.5
rbottom_n bottom_n vss 2k noisy={noisy}
ebottom_n bridge_n bottom_n emf vss -0.5
.ends bridge
