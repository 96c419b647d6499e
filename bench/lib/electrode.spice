* ============================================================================
* electrode.spice  Bilayer electrode model, returned to the bath
* ============================================================================
* The stimulus current source is placed by each deck, in parallel with this.

.subckt electrode pad bath
+ relec=10g celec=47p
rmem   pad  bath  {relec}
cmem   pad  bath  {celec}
.ends electrode
