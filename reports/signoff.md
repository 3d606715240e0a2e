# Sign-off

Written by `reports/signoff.tcl` (`make signoff`) from what every landing leaves out: the
function check at every corner of `char/corners.tcl` outside CI, the characterisation of the
Liberty corners outside CI (committed in `lib/`) and their re-simulation, the converters'
input drive (`sim/lsdrive.tcl`) and the VDDL sweep (`reports/vddl.md`). Every landing
recomputes the digests below from its own build (`tclsh checks/signoff.tcl check`) and
fails, naming the cell and what changed, where one differs from this record: rerun
`make signoff` and commit what it writes.

Run: `make signoff`, 2026-12-18 09:08 UTC, commit 738fe00a345d.

## Inputs

Every cell's figures depend on these files (sha256, its first 16 hex digits).

| input | sha256 |
|---|---|
| sim/bench.tcl | 0d5e7af2c4c08e58 |
| sim/function.tcl | a4af8423b8be079a |
| sim/postlayout.tcl | 0245e046c88ddf3f |
| sim/lsdrive.tcl | f0d3e6564e877454 |
| sim/vddl.tcl | c26624c483e60b34 |
| char/char.tcl | 631e9a431465385a |
| char/run.tcl | 7ba9b7242b7c2d9a |
| char/liberty.tcl | 462b24ddd362af95 |
| char/libcheck.tcl | cdbb9d216338b7b5 |
| char/libread.tcl | e08e04e89e627ec3 |
| char/corners.tcl | d208308ce362a3d4 |
| gen/cells.tcl | df47a40dbbe7ca2a |
| VERSION | e9dd8507f4bf0c6f |
| reports/signoff.tcl | 4a5e972ba4d52477 |
| reports/vddl.tcl | 60ca51237863cc22 |
| lib/trimsizer.v (models) | b605add2f62e32b0 |
| ngspice -v | f905612e0521adc8 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice | 1079c5af023f5962 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice | 1ddb06ebec4e73ea |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice | b02aa2816444bc5f |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice | 20be6d9570a0a3cd |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice | 1f77a3d84a81d6c1 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice | bc2401ac75547b56 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice | 74a1f0933e322006 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice | ac9df6f40a23e46d |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice | 18be82d04a5a3004 |
| build/kitls/pex/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1__pex.spice | 3055d1a89fa0dbce |
| build/kitls/pex/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2__pex.spice | baf06fac11d8e518 |
| build/kitls/pex/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4__pex.spice | 354a42842f4b235c |

## Cells

A cell's digest is the sha256 of the inputs above and its own files: its
extraction with R and C (pex) and with C only (pexc), and for a converter
the extractions of the drivers of its drive study.

| cell | files | digest |
|---|---|---|
| trimsizer__inv_1 | pex 4caeddd7d0ef4d44, pexc b4ca7ef30682f98a | 7307322fd7b2cc10 |
| trimsizer__inv_2 | pex 386cbd8d5277ad1f, pexc 036d04fdc333252c | f3f6875264f25233 |
| trimsizer__inv_4 | pex c78ef54b3bb06b45, pexc 5eaa6ffb78106dff | c75e42814e825b6d |
| trimsizer__inv_8 | pex 563fcc406a027f32, pexc c90bf446ce61145e | e73cb1bcb1e37ddb |
| trimsizer__inv_16 | pex 6ae6542e738f1424, pexc 7de13355b824d203 | 2cd43ea58941e6a2 |
| trimsizer__buf_1 | pex b00d6c46422f48b4, pexc cceee93e7e314e70 | 52886f17051fce38 |
| trimsizer__buf_2 | pex 389d4dbdafc02fac, pexc a4d170eb1e24d3e6 | 20c06b6aafe94b8b |
| trimsizer__buf_4 | pex 2a7d0b02112f8881, pexc 2251ff3676728381 | 19a8a2bfa05fa0a7 |
| trimsizer__buf_8 | pex 84e88bc95de84aea, pexc f6d3668afe3b755c | b24e750ddc4bb9f4 |
| trimsizer__buf_16 | pex 532d11fe601165f1, pexc c2f65c0f323d52bf | 9c96cbcbb2c53655 |
| trimsizer__clkbuf_2 | pex bee42b7fc622652e, pexc 35a84b009e23b213 | 7b6253437942fbba |
| trimsizer__clkbuf_4 | pex 6799184fa749544e, pexc a809875417035a56 | 03b76a88dc58e753 |
| trimsizer__clkbuf_8 | pex 6bf2196e918ad2d2, pexc 4cb9bbcf3678cae7 | f3f2295a83166fd3 |
| trimsizer__clkbuf_16 | pex 973ea0644efacbe2, pexc 2f38e9afce3e9fde | 4131d8f2bb8c3ebf |
| trimsizer__clkinv_4 | pex bb54cbac63d8926e, pexc 8d001cb97617d296 | c623654f72543dab |
| trimsizer__clkinv_8 | pex cc83b640b924be20, pexc f20b321756fbc221 | bc08750674ed0847 |
| trimsizer__lsdcvs_1 | pex 41878f55b184016a, pexc f149781e3ad0de60, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 48a65b0319a2802a |
| trimsizer__lsdcvs_2 | pex 8476f8348a1ba87f, pexc 27ccb55d0596205d, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 69c44b747b8a5765 |
| trimsizer__lsdcvs_4 | pex 8d47152ab9c4523a, pexc 4131e91c69e5fa64, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | c1a83c64287ceae9 |
| trimsizer__lspass_1 | pex 07078c1b02f0a3cd, pexc 393251b5541aa525, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | b5c0abf12447776f |
| trimsizer__lspass_2 | pex 5ffa04f124924ecd, pexc 889520396b5eaab9, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 1bc02559a4d4c57e |
| trimsizer__lspass_4 | pex c23cd557cad2e8bf, pexc fec19557d9892b2d, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 04aac482041cb42f |
| trimsizer__lskeep_1 | pex 35db26d87dff0cf2, pexc 1e6777ca5f1125ef, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | bb52683ea8158821 |
| trimsizer__lskeep_2 | pex 1d893d4150db93b0, pexc 6db511ce8df9a4eb, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | a85ce0ad7599ccc7 |
| trimsizer__lskeep_4 | pex 0cd4de9d9e3ba4f5, pexc 49c2b7d585350254, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | a858da20ba50a147 |
| trimsizer__lsdcvslv_1 | pex e97e92dc7db99150, pexc df0fdf63a6983ab7, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | f3c8c5acb78460a6 |
| trimsizer__lsdcvslv_2 | pex f73a4cf036bf5118, pexc 12f85396fbb01b4f, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 4d8b6f095345cba9 |
| trimsizer__lsdcvslv_4 | pex 672eff7d37e29921, pexc c61cdeadcdf6ad89, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | d6681343d1f8b952 |
| trimsizer__lsnres_1 | pex 5133710f00fe2193, pexc 66ef24737d22e91b, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 20f3214fe3a959f0 |
| trimsizer__lsnres_2 | pex c701dbf9de204dbc, pexc 0de491495743e915, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 48952c291d97b4ed |
| trimsizer__lsnres_4 | pex 991a9d54e97c0ebd, pexc da142615202d1764, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 0e2e3194de11bd9b |
| trimsizer__lsdiode_1 | pex 1b1eb771469ef69b, pexc 93f4fcbe5da18365, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 7b46a84b2b8aaa60 |
| trimsizer__lsdiode_2 | pex fd8ea90dd7424ec0, pexc d67ff868552122cc, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | aa2d0fac973df7d8 |
| trimsizer__lsdiode_4 | pex 2ef774eed587f560, pexc 1e82d71ed17ebc08, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | c67737053a2311f0 |
| trimsizer__lsmirror_1 | pex 64354df656796805, pexc f7389e63c13e978f, driver trimsizer__inv_1 4caeddd7d0ef4d44, driver trimsizer__inv_2 386cbd8d5277ad1f | 6ce8631d6297655b |

## Outputs

The committed files this run wrote (sha256, its first 16 hex digits).

| file | sha256 |
|---|---|
| lib/trimsizer__ss_100C_1v60.lib | 7cc5d0f0b6693d26 |
| lib/trimsizer__tt_025C_1v26.lib | c3d5605781c40e97 |
| lib/trimsizer__tt_100C_1v80.lib | 7eabd34eaa9f2a4a |
| lib/trimsizer__ss_n40C_1v60.lib | f163b8897f297f44 |
| lib/trimsizer__ff_n40C_1v95.lib | d322c62d3031490e |
| lib/trimsizer__ff_100C_1v95.lib | 11fad2200ca5fcfa |
| lib/trimsizer__ss_100C_1v13.lib | bf5998782834e2e6 |
| lib/trimsizer__ss_n40C_1v13.lib | 8c560533149fb947 |
| lib/trimsizer__ff_n40C_1v39.lib | edff919c75a0e2ee |
| lib/trimsizer__tt_025C_1v80_lv1v00.lib | 15cedf1a3c595536 |
| lib/trimsizer__ss_n40C_1v80_lv1v00.lib | ea9a2ced998e0dd2 |
| lib/trimsizer__tt_025C_1v80_lv0v80.lib | 4cfb1a9e0df5f43f |
| lib/trimsizer__ss_n40C_1v80_lv0v80.lib | 96fcb751ae77e981 |
| reports/vddl.md | 5dd65a329ab60807 |

## Function check

Function and full swing after extraction (`sim/postlayout.tcl`, 5 and 10 fF) at each corner outside
CI; `-`: the corner does not hold the cell. CI runs tt and ss (and ss at -40 C for converters).

| cell | ss_100C_1v60 | tt_025C_1v26 | tt_100C_1v80 | ss_n40C_1v60 | ff_n40C_1v95 | ff_100C_1v95 | ss_100C_1v13 | ss_n40C_1v13 | ff_n40C_1v39 | ss_n40C_1v80 | sf_n40C_1v80 | sf_100C_1v80 | fs_n40C_1v80 | fs_100C_1v80 | ss_n40C_1v98_1v13 | fs_n40C_1v98_1v13 | ss_n40C_1v80_vmin | ss_100C_1v80_vmin | fs_n40C_1v80_vmin | sf_n40C_1v80_vmin | tt_025C_1v80_lv1v00 | ss_n40C_1v80_lv1v00 | tt_025C_1v80_lv0v80 | ss_n40C_1v80_lv0v80 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trimsizer__inv_1 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__inv_2 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__inv_4 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__inv_8 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__inv_16 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__buf_1 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__buf_2 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__buf_4 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__buf_8 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__buf_16 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__clkbuf_2 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__clkbuf_4 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__clkbuf_8 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__clkbuf_16 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__clkinv_4 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__clkinv_8 | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - | - | - |
| trimsizer__lsdcvs_1 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - |
| trimsizer__lsdcvs_2 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - |
| trimsizer__lsdcvs_4 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | - | - | - | - | - | - | - | - |
| trimsizer__lspass_1 | FAIL | - | PASS | FAIL | PASS | PASS | - | - | - | - | PASS | PASS | FAIL | PASS | FAIL | FAIL | - | - | - | - | - | - | - | - |
| trimsizer__lspass_2 | FAIL | - | PASS | FAIL | PASS | PASS | - | - | - | - | PASS | PASS | FAIL | PASS | FAIL | FAIL | - | - | - | - | - | - | - | - |
| trimsizer__lspass_4 | FAIL | - | PASS | FAIL | PASS | PASS | - | - | - | - | PASS | PASS | FAIL | PASS | FAIL | FAIL | - | - | - | - | - | - | - | - |
| trimsizer__lskeep_1 | FAIL | - | PASS | FAIL | PASS | PASS | - | - | - | - | PASS | PASS | FAIL | PASS | FAIL | FAIL | - | - | - | - | - | - | - | - |
| trimsizer__lskeep_2 | FAIL | - | PASS | FAIL | PASS | PASS | - | - | - | - | PASS | PASS | FAIL | PASS | FAIL | FAIL | - | - | - | - | - | - | - | - |
| trimsizer__lskeep_4 | FAIL | - | PASS | FAIL | PASS | PASS | - | - | - | - | PASS | PASS | FAIL | PASS | FAIL | FAIL | - | - | - | - | - | - | - | - |
| trimsizer__lsdcvslv_1 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsdcvslv_2 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsdcvslv_4 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsnres_1 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsnres_2 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsnres_4 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsdiode_1 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsdiode_2 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsdiode_4 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| trimsizer__lsmirror_1 | PASS | - | PASS | PASS | PASS | PASS | - | - | - | - | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |

## Function check failures

| cell | corner | swing at 10 fF | reason |
|---|---|---|---|
| trimsizer__lspass_1 | ss_100C_1v60 | -0.002..0.004 V of 1.60 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lspass_2 | ss_100C_1v60 | -0.003..0.004 V of 1.60 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lspass_4 | ss_100C_1v60 | -0.002..0.005 V of 1.60 V | 5fF: input 1 gives 0.001 V, model says 1 |
| trimsizer__lskeep_1 | ss_100C_1v60 | -0.003..0.003 V of 1.60 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lskeep_2 | ss_100C_1v60 | -0.003..0.004 V of 1.60 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lskeep_4 | ss_100C_1v60 | -0.003..0.004 V of 1.60 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lspass_1 | ss_n40C_1v60 | -0.002..0.001 V of 1.60 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_2 | ss_n40C_1v60 | -0.003..0.001 V of 1.60 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_4 | ss_n40C_1v60 | -0.002..0.001 V of 1.60 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_1 | ss_n40C_1v60 | -0.003..0.001 V of 1.60 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_2 | ss_n40C_1v60 | -0.003..0.001 V of 1.60 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_4 | ss_n40C_1v60 | -0.002..0.001 V of 1.60 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_1 | fs_n40C_1v80 | -0.003..0.001 V of 1.80 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_2 | fs_n40C_1v80 | -0.003..0.001 V of 1.80 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_4 | fs_n40C_1v80 | -0.002..0.001 V of 1.80 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_1 | fs_n40C_1v80 | -0.003..0.001 V of 1.80 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_2 | fs_n40C_1v80 | -0.003..0.001 V of 1.80 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_4 | fs_n40C_1v80 | -0.002..0.001 V of 1.80 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_1 | ss_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_2 | ss_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_4 | ss_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_1 | ss_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_2 | ss_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_4 | ss_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lspass_1 | fs_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lspass_2 | fs_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lspass_4 | fs_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_1 | fs_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives 0.000 V, model says 1 |
| trimsizer__lskeep_2 | fs_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |
| trimsizer__lskeep_4 | fs_n40C_1v98_1v13 | -0.002..0.001 V of 1.98 V | 5fF: input 1 gives -0.000 V, model says 1 |

## Liberty re-simulation

The worst error (%) of the committed Liberty against the bench's re-simulation at three points off the
index, over the arcs cell_rise, cell_fall, rise_transition, fall_transition, internal_energy, capacitance (`char/libcheck.tcl`; the tests' limit
is 10 %, the goal 3 %); `-`: the corner's Liberty does not hold the cell.

| cell | ss_100C_1v60 | tt_025C_1v26 | tt_100C_1v80 | ss_n40C_1v60 | ff_n40C_1v95 | ff_100C_1v95 | ss_100C_1v13 | ss_n40C_1v13 | ff_n40C_1v39 | tt_025C_1v80_lv1v00 | ss_n40C_1v80_lv1v00 | tt_025C_1v80_lv0v80 | ss_n40C_1v80_lv0v80 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trimsizer__inv_1 | 1.2 | 1.2 | 2.8 | 1.2 | 2.9 | 2.8 | 0.8 | 0.8 | 1.4 | - | - | - | - |
| trimsizer__inv_2 | 1.2 | 1.2 | 3.3 | 1.2 | 3.2 | 3.2 | 0.8 | 0.7 | 1.4 | - | - | - | - |
| trimsizer__inv_4 | 1.2 | 1.2 | 3.1 | 1.2 | 3.1 | 3.1 | 0.8 | 0.7 | 1.3 | - | - | - | - |
| trimsizer__inv_8 | 1.2 | 1.2 | 2.9 | 1.2 | 2.9 | 3.0 | 0.8 | 0.7 | 1.3 | - | - | - | - |
| trimsizer__inv_16 | 1.2 | 1.2 | 2.8 | 1.2 | 2.8 | 2.9 | 0.8 | 0.7 | 1.3 | - | - | - | - |
| trimsizer__buf_1 | 0.5 | 0.4 | 0.6 | 0.4 | 0.8 | 0.6 | 0.4 | 0.3 | 0.6 | - | - | - | - |
| trimsizer__buf_2 | 0.6 | 0.5 | 0.7 | 0.5 | 0.8 | 0.7 | 0.4 | 0.5 | 0.6 | - | - | - | - |
| trimsizer__buf_4 | 0.6 | 0.5 | 0.7 | 0.5 | 0.8 | 0.7 | 0.5 | 0.6 | 0.6 | - | - | - | - |
| trimsizer__buf_8 | 0.6 | 0.5 | 0.7 | 0.5 | 0.7 | 0.6 | 0.5 | 0.5 | 0.5 | - | - | - | - |
| trimsizer__buf_16 | 0.6 | 0.5 | 0.7 | 0.5 | 0.7 | 0.7 | 0.4 | 0.4 | 0.5 | - | - | - | - |
| trimsizer__clkbuf_2 | 0.5 | 0.5 | 0.7 | 0.5 | 0.7 | 0.7 | 0.4 | 0.4 | 0.5 | - | - | - | - |
| trimsizer__clkbuf_4 | 0.6 | 0.5 | 0.7 | 0.5 | 0.8 | 0.8 | 0.5 | 0.6 | 0.6 | - | - | - | - |
| trimsizer__clkbuf_8 | 0.6 | 0.5 | 0.7 | 0.5 | 0.7 | 0.8 | 0.5 | 0.5 | 0.5 | - | - | - | - |
| trimsizer__clkbuf_16 | 0.6 | 0.5 | 0.7 | 0.5 | 0.8 | 0.9 | 0.5 | 0.4 | 0.5 | - | - | - | - |
| trimsizer__clkinv_4 | 1.3 | 0.9 | 3.0 | 1.1 | 2.8 | 3.8 | 0.7 | 0.6 | 1.2 | - | - | - | - |
| trimsizer__clkinv_8 | 1.2 | 0.9 | 2.9 | 1.1 | 2.7 | 3.7 | 0.6 | 0.6 | 1.3 | - | - | - | - |
| trimsizer__lsdcvs_1 | 0.9 | - | 0.6 | 0.6 | 0.3 | 0.5 | - | - | - | - | - | - | - |
| trimsizer__lsdcvs_2 | 1.2 | - | 0.7 | 0.9 | 0.5 | 0.6 | - | - | - | - | - | - | - |
| trimsizer__lsdcvs_4 | 0.8 | - | 0.7 | 0.7 | 0.9 | 0.6 | - | - | - | - | - | - | - |
| trimsizer__lspass_1 | - | - | 2.1 | - | 2.5 | 1.7 | - | - | - | - | - | - | - |
| trimsizer__lspass_2 | - | - | 1.9 | - | 2.4 | 1.5 | - | - | - | - | - | - | - |
| trimsizer__lspass_4 | - | - | 1.3 | - | 1.9 | 0.9 | - | - | - | - | - | - | - |
| trimsizer__lskeep_1 | - | - | 1.3 | - | 1.5 | 0.7 | - | - | - | - | - | - | - |
| trimsizer__lskeep_2 | - | - | 1.4 | - | 1.3 | 0.9 | - | - | - | - | - | - | - |
| trimsizer__lskeep_4 | - | - | 1.4 | - | 1.4 | 0.8 | - | - | - | - | - | - | - |
| trimsizer__lsdcvslv_1 | 0.9 | - | 0.8 | 0.9 | 0.9 | 0.8 | - | - | - | 0.9 | 1.1 | 0.9 | 1.2 |
| trimsizer__lsdcvslv_2 | 1.1 | - | 0.9 | 1.1 | 1.0 | 0.9 | - | - | - | 1.0 | 1.3 | 1.0 | 1.5 |
| trimsizer__lsdcvslv_4 | 1.0 | - | 0.9 | 1.0 | 1.0 | 1.1 | - | - | - | 0.9 | 1.3 | 1.2 | 1.5 |
| trimsizer__lsnres_1 | 0.4 | - | 0.6 | 0.5 | 0.5 | 0.5 | - | - | - | 0.4 | 0.4 | 1.0 | 1.5 |
| trimsizer__lsnres_2 | 0.5 | - | 0.5 | 0.4 | 0.5 | 0.5 | - | - | - | 0.4 | 0.3 | 1.2 | 1.5 |
| trimsizer__lsnres_4 | 0.6 | - | 0.9 | 0.5 | 0.6 | 0.5 | - | - | - | 0.5 | 0.3 | 1.2 | 1.5 |
| trimsizer__lsdiode_1 | - | - | 3.5 | - | 4.4 | 3.2 | - | - | - | - | - | - | - |
| trimsizer__lsdiode_2 | - | - | 3.2 | - | 4.1 | 2.6 | - | - | - | - | - | - | - |
| trimsizer__lsdiode_4 | - | - | 3.0 | - | 4.2 | 2.6 | - | - | - | - | - | - | - |
| trimsizer__lsmirror_1 | - | - | 2.3 | - | 5.6 | 2.9 | - | - | - | - | - | - | - |

## Liberty arcs outside the goal

| cell | corner | arc | error % | point |
|---|---|---|---|---|
| trimsizer__inv_2 | tt_100C_1v80 | internal_energy | 3.3 | 0.700ns/90.0fF |
| trimsizer__inv_2 | ff_n40C_1v95 | internal_energy | 3.2 | 0.700ns/90.0fF |
| trimsizer__inv_2 | ff_100C_1v95 | internal_energy | 3.2 | 0.700ns/90.0fF |
| trimsizer__inv_4 | tt_100C_1v80 | internal_energy | 3.1 | 0.700ns/180.0fF |
| trimsizer__inv_4 | ff_n40C_1v95 | internal_energy | 3.1 | 0.700ns/180.0fF |
| trimsizer__inv_4 | ff_100C_1v95 | internal_energy | 3.1 | 0.700ns/180.0fF |
| trimsizer__inv_8 | ff_100C_1v95 | internal_energy | 3.0 | 0.700ns/360.0fF |
| trimsizer__clkinv_4 | tt_100C_1v80 | internal_energy | 3.0 | 0.700ns/180.0fF |
| trimsizer__clkinv_4 | ff_100C_1v95 | internal_energy | 3.8 | 0.700ns/180.0fF |
| trimsizer__clkinv_8 | ff_100C_1v95 | internal_energy | 3.7 | 0.700ns/360.0fF |
| trimsizer__lsdiode_1 | tt_100C_1v80 | internal_energy | 3.5 | 0.045ns/7.0fF |
| trimsizer__lsdiode_1 | ff_n40C_1v95 | cell_rise | 4.4 | 0.045ns/7.0fF |
| trimsizer__lsdiode_1 | ff_n40C_1v95 | internal_energy | 3.7 | 0.045ns/7.0fF |
| trimsizer__lsdiode_1 | ff_100C_1v95 | internal_energy | 3.2 | 0.045ns/7.0fF |
| trimsizer__lsdiode_2 | tt_100C_1v80 | internal_energy | 3.2 | 0.045ns/14.0fF |
| trimsizer__lsdiode_2 | ff_n40C_1v95 | cell_rise | 4.1 | 0.045ns/14.0fF |
| trimsizer__lsdiode_2 | ff_n40C_1v95 | internal_energy | 3.8 | 0.045ns/14.0fF |
| trimsizer__lsdiode_4 | ff_n40C_1v95 | cell_rise | 4.2 | 0.045ns/28.0fF |
| trimsizer__lsdiode_4 | ff_n40C_1v95 | internal_energy | 3.1 | 0.045ns/28.0fF |
| trimsizer__lsmirror_1 | ff_n40C_1v95 | cell_rise | 5.6 | 0.045ns/7.0fF |

## Input drive

Each converter's input driven by `trimsizer__inv_1` at 1.26 V, 10 fF on X (`sim/lsdrive.tcl`): X with
full swing (within 5 % of the rails).

| cell | corner | verdict | X with A low (V) | X with A high (V) |
|---|---|---|---|---|
| trimsizer__lsdcvs_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvs_2 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvs_4 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lspass_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lspass_2 | tt | FAIL | 1.8 | 1.8 |
| trimsizer__lspass_4 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lskeep_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lskeep_2 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lskeep_4 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvslv_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvslv_2 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvslv_4 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsnres_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsnres_2 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsnres_4 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdiode_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdiode_2 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdiode_4 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsmirror_1 | tt | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvs_1 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvs_2 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvs_4 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lspass_1 | ss | FAIL | 1.8 | 1.8 |
| trimsizer__lspass_2 | ss | FAIL | 1.8 | 1.8 |
| trimsizer__lspass_4 | ss | FAIL | 1.8 | 1.8 |
| trimsizer__lskeep_1 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lskeep_2 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lskeep_4 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvslv_1 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvslv_2 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdcvslv_4 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsnres_1 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsnres_2 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsnres_4 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdiode_1 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdiode_2 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsdiode_4 | ss | PASS | 0.0 | 1.8 |
| trimsizer__lsmirror_1 | ss | PASS | 0.0 | 1.8 |
