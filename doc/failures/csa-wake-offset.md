# Input offset on wake

The power-down damping device first ended on vfbk and carried the Krummenacher imbalance current, about 5.5 nA, which the 6 nA trickle OTA could sink only with in 35 mV above vref. On wake this came back through Cf as about 44 ke-, saturated the Krummenacher pair and kicked the compensation node by about 2.7 mV. The damping device now ends on a cap_cmim of about 860 fF that is held at vfbk while the channel is enabled, so it carries no DC current and in stays within 1 mV of vref in power-down.
