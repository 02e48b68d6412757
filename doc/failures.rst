Design failures
===============

Each failure met while designing, with its cause and its fix.

Switch too narrow for ss_hot
   The plan's 160 um switch gave 3.9 ohm at tt and 5.9 ohm at ss_hot in ``make ron``, over the 5 ohm
   budget. The kit's switch is weaker than the plan's hand figure. We widened it to 190 um (4.9 ohm at
   ss_hot) and shrank each MIM part from 23.8 um to 23.2 um square to keep the layer node at 3.0 pF. The
   port node grew to about 1.23 pF with its pad, just over the 1.2 pF budget.
