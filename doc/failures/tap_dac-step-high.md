# tap_dac: first step 4.5% high

The first sizing (arms of 1.94k from the ideal unit current of 1.25 µA) gave a step of 5.06 mV at tt. The unit sinks sit at a Vds near 0.97 V while the bias diode sits at 0.65 V, so the mirror gives about 2.6% more current than its ratio, and the poly heads add to the drawn resistance. The arm lengths were cut from 5.09 and 4.59 µm to 4.82 and 4.33 µm (keeping their ratio for mon_dac), and the common-mode resistor was trimmed to bring the outputs back to 1.2 V. The step is now 4.836 mV.
