# Slips in drawing the core

These were caught by `signoff extract signoff/lna_core.toml lna_core` (LVS) and `signoff run signoff/lna_core.toml --only drc` while the first cut of layout/lna_core.py was drawn. None of them reached a committed layout.

| Symptom | Cause | Fix |
|---|---|---|
| Magic reported "input off lambda grid, snapped to grid", and LVS found loose nets | Contact rows centred in a span and via centres halfway between bus edges fell on 2.5 nm, off the 5 nm grid that Magic reads. Snapping moved single edges and opened or narrowed joins. | Every coordinate is snapped to 5 nm, and the start of each contact row and each via centre is snapped before the cut size is added, so cuts keep their size. |
| 3702 mcon spacing errors | mcons were stacked on the licons, whose 0.34 um pitch leaves 0.17 um between cuts, and mcons need 0.19 um. | mcons are placed on their own 0.36 um pitch along each strip and bar. |
| Overlapping, non-square licons and mcons at the corners of the tap ring | The side strips of the ring drew their contacts into the corners that the top and bottom strips also filled. | The side strips keep their contacts 0.6 um clear of the corners. |
| Magic's "poly contact spacing to P-diffusion < 0.235 um" at every driver and at the mute switch | Gate bars were drawn 0.14 um from the diffusion, which holds for n diffusion only. | pfet bars sit 0.185 um from the diffusion, so their contacts are 0.235 um from it. |
| LVS: the mute switch's drains on nets of their own | The mute's output buses were met2 and met3 with no via2 between them, and the strap reached only the met3. | The bus ends take a full via stack from met2 to met4. |
| LVS: most of the sn sources on a net apart from the sn port | The extension of the sB strap down to the Cgs plate stopped below the first sB bus, because B's rows start higher than A's. | The strap extensions run up past both sides' lowest bus. |
| LVS: the gn Cgs top plate alone | The same gap, between the link to the Cgs plate and the gB strap. | As above. |
| KLayout capm.2b and Magic capm.11 near ccg | The vb and fcd lines came within 0.66 um of ccg's met3 plate, where 1.2 um (1.34 um to the capm) is needed. | The feed lines moved out, and ccg stays 1.4 um from every other met3. |
| KLayout m1.2 and Magic met1.2 at the fast-charge switches once they had two fingers of 6 um | The new outer strip's met1 ended 0.135 um below the met1 of the fcd via stack, which had cleared the single finger. | The fcd stack moved up 0.1 um, onto the met1 line over the gate bar. |
