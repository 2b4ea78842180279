* Orgat regulator start-up bench, ring model
* ============================================================================
* ldo_start_model.sp     Ring's mean current on VRR for long runs
* ============================================================================

* Takes ring_i (the transistor ring's mean current at ring_v, from the
* short run at the same corner) and ring_s (its delay sensitivity, 1/V).
* The current is C V f, so it follows VRR once for the charge and once
* more for the frequency. It starts over one lap after START.
bring  VRR  VSS  I = {ring_i / ring_v} * max(v(VRR), 0) * exp({ring_s} * (max(v(VRR), 0) - {ring_v}))
+      * max(0, min(1, (time - {t_start}) / 1.2n))
