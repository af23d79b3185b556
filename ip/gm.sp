* gm: chopped current-reuse Gm with auto-zero and switched-capacitor CMFB

.subckt gm XP XN LOP LON SPP SPN SNP SNN AZ AZ_N OCA OCA_N OCB OCB_N WIN WIN_N DUMP_N
+ SMP SMP_N RST VTREP VBP VDMP VCM VDDA AVSS

* control buffers
* The sequencer supplies both polarities of every control and the decoded
* window and dump, so each gate signal is one inverter from its line. No inner
* node may share a port's name in any case, because ngspice ignores case and
* would tie the inverter's output to its own line.
xiaz1n azb AZ AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ buffer, minimum length, a few switch gates in about 1 ns
xiaz1p azb AZ VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
xiaz2n az_buf AZ_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xiaz2p az_buf AZ_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
* own buffer for the X switches, so the stability bench can open the AZ loop there
xiaz3n azx AZ_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xiaz3p azx AZ_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xioa1n ocab OCA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xioa1p ocab OCA VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xioa2n oca_buf OCA_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xioa2p oca_buf OCA_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xiob1n ocbb OCB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xiob1p ocbb OCB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xiob2n ocb_buf OCB_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xiob2p ocb_buf OCB_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xism1n smpb SMP AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xism1p smpb SMP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xism2n smp_buf SMP_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xism2p smp_buf SMP_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xirs1n rstb RST AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xirs1p rstb RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xiwbn winb WIN AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xiwbp winb WIN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xiwn win_buf WIN_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xiwp win_buf WIN_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p
xidn dump DUMP_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xiaz1n
xidp dump DUMP_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xiaz1p

* tails, steered at the drain
* The tail gates stay put and their drains are switched, because a tail gate
* moved between VTREP and the CMFB node shares its charge with that node every
* period, which outweighs the 6 fF refresh and walks the common mode away.
xmtr tailr VTREP VDDA VDDA sg13_lv_pmos w=12u l=1u $ twelve units of the bias replica, 1.3 uA at tt for the noise stretch
xmtc tailc vctl VDDA VDDA sg13_lv_pmos w=12u l=1u $ as xmtr
xstr tail win_buf tailr VDDA sg13_lv_pmos w=2u l=0.13u $ replica tail in AZ and hold, a few mV drop
xstc tail winb tailc VDDA sg13_lv_pmos w=2u l=0.13u $ CMFB tail in the windows

* input devices
* Fingers of 10 um, because the kit model gives a single PMOS finger wider than
* that a higher threshold (about 90 mV more VSG at 30 um), which ate the tail headroom.
xmpp dpp gpp tail tail sg13_lv_pmos w=30u l=1u ng=3 $ weak inversion, 18 uS, 75 fF Cgg
xmpn dpn gpn tail tail sg13_lv_pmos w=30u l=1u ng=3 $ as xmpp
* The long-channel NMOS threshold is low here (20/1 needs 25 mV of VGS at
* ff_hot), so W/L stays small. At 9/4 X sits at 116 mV at ff_hot, 3.8 UT, and
* the NMOS carries about 5 % more in the windows than AZ stored. The CMFB takes
* that up as common mode, and the wider device lowers the noise by 4 %.
xmnp dnp XP AVSS AVSS sg13_lv_nmos w=9u l=4u $ 16 uS, VGS 0.12 to 0.23 V
xmnn dnn XN AVSS AVSS sg13_lv_nmos w=9u l=4u $ as xmnp

* PMOS gate coupling
xccp XP gpp cap_cmim w=32.5u l=32.5u $ 1.6 pF, 20 Cgg, which halves the gate noise that the floating gate picks up
xccn XN gpn cap_cmim w=32.5u l=32.5u $ as xccp

* side P drain network
* The drains are joined through xsjp in AZ and while parked, so the X switch
* carries no DC current and X holds exactly the NMOS gate voltage.
xsjp dpp winb dnp AVSS sg13_lv_nmos w=1u l=0.13u $ carries 300 nA with a few mV drop
xsxp dnp azx XP AVSS sg13_lv_nmos w=0.3u l=0.5u $ long L keeps its leakage off X
xsdp dnp dump VDMP AVSS sg13_lv_nmos w=0.3u l=0.13u $ carries only the PMOS-NMOS difference
xsgpn gpp az_buf VBP AVSS sg13_lv_nmos w=0.3u l=0.13u $ VBP is mid-rail, so a gate pair
xsgpp gpp azb VBP VDDA sg13_lv_pmos w=0.3u l=0.13u $ PMOS half of the VBP gate pair
* window A goes straight: side P to the LON cascodes, because the side current falls as X rises
xsapp SPN ocab dpp VDDA sg13_lv_pmos w=1u l=0.13u $ PMOS at 0.7 to 0.9 V, a few mV drop
xsapn SNN oca_buf dnp AVSS sg13_lv_nmos w=1u l=0.13u $ NMOS near 0.2 V
xsbpp SPP ocbb dpp VDDA sg13_lv_pmos w=1u l=0.13u $ as xsapp
xsbpn SNP ocb_buf dnp AVSS sg13_lv_nmos w=1u l=0.13u $ as xsapn

* side N drain network
xsjn dpn winb dnn AVSS sg13_lv_nmos w=1u l=0.13u $ as xsjp
xsxn dnn azx XN AVSS sg13_lv_nmos w=0.3u l=0.5u $ as xsxp
xsdn dnn dump VDMP AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xsdp
xsgnn gpn az_buf VBP AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xsgpn
xsgnp gpn azb VBP VDDA sg13_lv_pmos w=0.3u l=0.13u $ as xsgpp
xsanp SPP ocab dpn VDDA sg13_lv_pmos w=1u l=0.13u $ as xsapp
xsann SNP oca_buf dnn AVSS sg13_lv_nmos w=1u l=0.13u $ as xsapn
xsbnp SPN ocbb dpn VDDA sg13_lv_pmos w=1u l=0.13u $ as xsapp
xsbnn SNN ocb_buf dnn AVSS sg13_lv_nmos w=1u l=0.13u $ as xsapn

* CMFB node
xsrst vctl rstb VTREP VDDA sg13_lv_pmos w=0.3u l=0.13u $ minimum, sets the CMFB node to VTREP in reset

* CMFB sense capacitors
xcmp LOP vctl cap_cmim w=14u l=14u $ 0.3 pF each, most of the node against the tail gate
xcmn LON vctl cap_cmim w=14u l=14u $ as xcmp

* refresh capacitors, precharged in AZ and placed across the sense capacitors with SMP
* Each takes Cr/C of LOP - LON per period, so they are the smallest cmim.
xcrp rap rbp cap_cmim w=2u l=2u $ 6.3 fF, 0.13 % of 5 pF
xsrap rap az_buf VCM AVSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, moves only 6 fF
xsrsp rap smp_buf LOP AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xsrap
xsrbp rbp azb VTREP VDDA sg13_lv_pmos w=0.3u l=0.13u $ minimum PMOS, the control side sits near 0.8 V
xsrcp rbp smpb vctl VDDA sg13_lv_pmos w=0.3u l=0.13u $ as xsrbp
xcrn ran rbn cap_cmim w=2u l=2u $ as xcrp
xsran ran az_buf VCM AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xsrap
xsrsn ran smp_buf LON AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xsrap
xsrbn rbn azb VTREP VDDA sg13_lv_pmos w=0.3u l=0.13u $ as xsrbp
xsrcn rbn smpb vctl VDDA sg13_lv_pmos w=0.3u l=0.13u $ as xsrbp

.ends gm
