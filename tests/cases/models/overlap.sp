* plain BSIM4 cards without cgso, cgdo or cgbo, one per case of the default rules
.model dlc_positive nmos level=54 version=4.5 toxe=4.1e-9 xj=1.5e-7 dlc=2e-8
.model dlc_zero nmos level=54 version=4.5 toxe=4.1e-9 xj=1.2e-7 dlc=0
.model dlc_negative nmos level=54 version=4.5 toxe=4.1e-9 xj=1.2e-7 dlc=-1e-8
.model dlc_absent nmos level=54 version=4.5 toxe=4.1e-9 xj=1.2e-7 lint=1e-8
.model cgsl_without_dlc nmos level=54 version=4.5 toxe=4.1e-9 xj=1.2e-7 cgsl=3e-11 cgdl=2e-11
.model cgsl_cgdl_given nmos level=54 version=4.5 toxe=4.1e-9 dlc=3e-8 cgsl=1e-10 cgdl=5e-11
.model cgso_negative pmos level=54 version=4.5 toxe=4.2e-9 dlc=1e-8 cgsl=2e-10 cgdl=1e-11
.model cgdo_negative nmos level=54 version=4.5 toxe=4.1e-9 dlc=1e-8 cgsl=1e-11 cgdl=2e-10
.model dwc_given nmos level=54 version=4.5 toxe=4.1e-9 wint=5e-9 dwc=2e-8
.model dwc_absent pmos level=54 version=4.5 toxe=4.2e-9 wint=7e-9
.model dwc_wint_absent nmos level=54 version=4.5 toxe=4.1e-9
.model oxide_defaults nmos level=54 version=4.5 dlc=1.5e-8
.model epsrox_given nmos level=54 version=4.5 toxe=3.8e-9 epsrox=4.2 xj=1.1e-7 dwc=1.2e-8
