# Discriminator mirror ratios

A tail of W=5 um against a master of W=2.5 um gave 1.34 uA instead of 1.0 uA, from the kit's width effect and the drain voltage. Every NMOS mirror of the discriminator is now built from 0.5 um fingers with ratios set by finger count.
