* gm: chopped current-reuse Gm with auto-zero and switched-capacitor CMFB

.subckt gm XP XN LOP LON SPP SPN SNP SNN AZ OCA OCB SMP RST VTREP VBP VDMP VCM VDDA AVSS

* control buffers
xiaz1n azb AZ AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiaz1p azb AZ VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xiaz2n az azb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiaz2p az azb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* own buffer for the X switches, so the stability bench can open the AZ loop there
xiaz3n azx azb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiaz3p azx azb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xioa1n ocab OCA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xioa1p ocab OCA VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xioa2n oca ocab AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xioa2p oca ocab VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xiob1n ocbb OCB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiob1p ocbb OCB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xiob2n ocb ocbb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiob2p ocb ocbb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xism1n smpb SMP AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xism1p smpb SMP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xism2n smp smpb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xism2p smp smpb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xirs1n rstb RST AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xirs1p rstb RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* window decode: winb = nor(oca, ocb), dump = nor(az, win)
xnw1p nw1 oca VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xnw2p winb ocb nw1 VDDA sg13_lv_pmos w=0.6u l=0.13u
xnw1n winb oca AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xnw2n winb ocb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiwn win winb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xiwp win winb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xnd1p nd1 az VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xnd2p dump win nd1 VDDA sg13_lv_pmos w=0.6u l=0.13u
xnd1n dump az AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xnd2n dump win AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u

* tails, steered at the drain
* The tail gates stay put and their drains are switched, because a tail gate
* moved between VTREP and the CMFB node shares its charge with that node every
* period, which outweighs the 6 fF refresh and walks the common mode away.
xmtr tailr VTREP VDDA VDDA sg13_lv_pmos w=9u l=1u $ nine units of the bias replica, 900 nA
xmtc tailc vctl VDDA VDDA sg13_lv_pmos w=9u l=1u $ as xmtr
xstr tail win tailr VDDA sg13_lv_pmos w=2u l=0.13u $ replica tail in AZ and hold, a few mV drop
xstc tail winb tailc VDDA sg13_lv_pmos w=2u l=0.13u $ CMFB tail in the windows

* input devices, 450 nA each
* Fingers of 10 um, because the kit model gives a single PMOS finger wider than
* that a higher threshold (about 90 mV more VSG at 30 um), which ate the tail headroom.
xmpp dpp gpp tail tail sg13_lv_pmos w=30u l=1u ng=3 $ weak inversion, 13 uS, 80 fF Cgg
xmpn dpn gpn tail tail sg13_lv_pmos w=30u l=1u ng=3 $ as xmpp
* The long-channel NMOS threshold is low here (20/1 needs 25 mV of VGS at
* ff_hot), so W/L = 1 keeps X, and the AZ drain voltage, above 4 UT.
xmnp dnp XP AVSS AVSS sg13_lv_nmos w=6u l=4u $ 11 to 12 uS, VGS 0.14 to 0.26 V
xmnn dnn XN AVSS AVSS sg13_lv_nmos w=6u l=4u $ as xmnp

* PMOS gate coupling
xccp XP gpp cap_cmim w=23u l=23u $ 0.8 pF, 10 Cgg
xccn XN gpn cap_cmim w=23u l=23u $ as xccp

* side P drain network
* The drains are joined through xsjp in AZ and while parked, so the X switch
* carries no DC current and X holds exactly the NMOS gate voltage.
xsjp dpp winb dnp AVSS sg13_lv_nmos w=1u l=0.13u $ carries 300 nA with a few mV drop
xsxp dnp azx XP AVSS sg13_lv_nmos w=0.3u l=0.5u $ long L keeps its leakage off X
xsdp dnp dump VDMP AVSS sg13_lv_nmos w=0.3u l=0.13u $ carries only the PMOS-NMOS difference
xsgpn gpp az VBP AVSS sg13_lv_nmos w=0.3u l=0.13u $ VBP is mid-rail, so a gate pair
xsgpp gpp azb VBP VDDA sg13_lv_pmos w=0.3u l=0.13u
* window A goes straight: side P to the LON cascodes, because the side current falls as X rises
xsapp SPN ocab dpp VDDA sg13_lv_pmos w=1u l=0.13u $ PMOS at 0.7 to 0.9 V, a few mV drop
xsapn SNN oca dnp AVSS sg13_lv_nmos w=1u l=0.13u $ NMOS near 0.2 V
xsbpp SPP ocbb dpp VDDA sg13_lv_pmos w=1u l=0.13u
xsbpn SNP ocb dnp AVSS sg13_lv_nmos w=1u l=0.13u

* side N drain network
xsjn dpn winb dnn AVSS sg13_lv_nmos w=1u l=0.13u
xsxn dnn azx XN AVSS sg13_lv_nmos w=0.3u l=0.5u
xsdn dnn dump VDMP AVSS sg13_lv_nmos w=0.3u l=0.13u
xsgnn gpn az VBP AVSS sg13_lv_nmos w=0.3u l=0.13u
xsgnp gpn azb VBP VDDA sg13_lv_pmos w=0.3u l=0.13u
xsanp SPP ocab dpn VDDA sg13_lv_pmos w=1u l=0.13u
xsann SNP oca dnn AVSS sg13_lv_nmos w=1u l=0.13u
xsbnp SPN ocbb dpn VDDA sg13_lv_pmos w=1u l=0.13u
xsbnn SNN ocb dnn AVSS sg13_lv_nmos w=1u l=0.13u

* CMFB node
xsrst vctl rstb VTREP VDDA sg13_lv_pmos w=0.3u l=0.13u

* CMFB sense capacitors
xcmp LOP vctl cap_cmim w=14u l=14u $ 0.3 pF each, 90 % of the node against the tail gate
xcmn LON vctl cap_cmim w=14u l=14u $ as xcmp

* refresh capacitors, precharged in AZ and placed across the sense capacitors with SMP
* Each takes Cr/C of LOP - LON per period, so they are the smallest cmim.
xcrp rap rbp cap_cmim w=2u l=2u $ 6.3 fF, 0.17 % of 3.6 pF
xsrap rap az VCM AVSS sg13_lv_nmos w=0.3u l=0.13u
xsrsp rap smp LOP AVSS sg13_lv_nmos w=0.3u l=0.13u
xsrbp rbp azb VTREP VDDA sg13_lv_pmos w=0.3u l=0.13u
xsrcp rbp smpb vctl VDDA sg13_lv_pmos w=0.3u l=0.13u
xcrn ran rbn cap_cmim w=2u l=2u
xsran ran az VCM AVSS sg13_lv_nmos w=0.3u l=0.13u
xsrsn ran smp LON AVSS sg13_lv_nmos w=0.3u l=0.13u
xsrbn rbn azb VTREP VDDA sg13_lv_pmos w=0.3u l=0.13u
xsrcn rbn smpb vctl VDDA sg13_lv_pmos w=0.3u l=0.13u

.ends gm
