8T cell

.subckt bacsub_cell WWL RWL WBL WBLB RBL VDD VSS n=1
* n > 1 lumps n unselected cells into one instance (m on every device)

* latch
* pull-up: long L weakens the fast PMOS against the access at sf_cold (no RSCE in pmos)
Xpullup_q Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u m={n}
Xpullup_qb QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u m={n}
* pull-down: at L = 0.13 um the nmos is weakest (RSCE), so the trip stays near VDD/2
* at fs_hot; W = 0.3 um cuts sigma Vth to 20 mV (28 mV at minimum W)
Xpulldown_q Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={n}
Xpulldown_qb QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={n}

* write access
* L = 0.39 um: within 4% of the drive peak at sf_cold, 9x the current at 0.13 um
Xaccess_q WBL WWL Q VSS sg13_lv_nmos w=0.3u l=0.39u m={n}
Xaccess_qb WBLB WWL QB VSS sg13_lv_nmos w=0.3u l=0.39u m={n}

* read stack, RBL low for a stored 0
* L = 0.3 um: best on-current (ss_cold) to stack leakage (ff_hot) ratio
* Mirrored cell pairs share the RBL contact, so the access drain is half of a shared
* two-finger drain (the kit's ng=2 area and perimeter); the kit's own values elsewhere.
Xread_access RBL RWL RS VSS sg13_lv_nmos w=0.3u l=0.3u m={n}
+ ad=0.057p pd=0.68u as=0.102p ps=1.28u
Xread_drive RS QB VSS VSS sg13_lv_nmos w=0.3u l=0.3u m={n}

.ends
