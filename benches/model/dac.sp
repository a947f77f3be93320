model dac: string taps at DC, code 0

* supplies, references and a static code
VDD VDDA 0 {vdd}
VREFH SREFH 0 2.2
RREFH SREFH VREFH 20
VREFL SREFL 0 1.2
RREFL SREFL VREFL 20
VHI HI 0 {vdd}
VLO LO 0 0

XDAC LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI HI VREFH VREFL DACOUT VDDA 0 ramp_dac

* the buffer's input gate
CIN DACOUT 0 50f

.control
op
wrdata dac_taps.txt v(vrefl) v(xdac.t1) v(xdac.t2) v(xdac.t3) v(xdac.t4) v(xdac.t5) v(xdac.t6) v(xdac.t7) v(xdac.t8) v(xdac.t9) v(xdac.t10) v(xdac.t11) v(xdac.t12) v(xdac.t13) v(xdac.t14) v(xdac.t15) v(xdac.t16) v(xdac.t17) v(xdac.t18) v(xdac.t19) v(xdac.t20) v(xdac.t21) v(xdac.t22) v(xdac.t23) v(xdac.t24) v(xdac.t25) v(xdac.t26) v(xdac.t27) v(xdac.t28) v(xdac.t29) v(xdac.t30) v(xdac.t31) v(xdac.t32) v(xdac.t33) v(xdac.t34) v(xdac.t35) v(xdac.t36) v(xdac.t37) v(xdac.t38) v(xdac.t39) v(xdac.t40) v(xdac.t41) v(xdac.t42) v(xdac.t43) v(xdac.t44) v(xdac.t45) v(xdac.t46) v(xdac.t47) v(xdac.t48) v(xdac.t49) v(xdac.t50) v(xdac.t51) v(xdac.t52) v(xdac.t53) v(xdac.t54) v(xdac.t55) v(xdac.t56) v(xdac.t57) v(xdac.t58) v(xdac.t59) v(xdac.t60) v(xdac.t61) v(xdac.t62) v(xdac.t63) v(xdac.t64) v(xdac.t65) v(xdac.t66) v(xdac.t67) v(xdac.t68) v(xdac.t69) v(xdac.t70) v(xdac.t71) v(xdac.t72) v(xdac.t73) v(xdac.t74) v(xdac.t75) v(xdac.t76) v(xdac.t77) v(xdac.t78) v(xdac.t79) v(xdac.t80) v(xdac.t81) v(xdac.t82) v(xdac.t83) v(xdac.t84) v(xdac.t85) v(xdac.t86) v(xdac.t87) v(xdac.t88) v(xdac.t89) v(xdac.t90) v(xdac.t91) v(xdac.t92) v(xdac.t93) v(xdac.t94) v(xdac.t95) v(xdac.t96) v(xdac.t97) v(xdac.t98) v(xdac.t99) v(xdac.t100) v(xdac.t101) v(xdac.t102) v(xdac.t103) v(xdac.t104) v(xdac.t105) v(xdac.t106) v(xdac.t107) v(xdac.t108) v(xdac.t109) v(xdac.t110) v(xdac.t111) v(xdac.t112) v(xdac.t113) v(xdac.t114) v(xdac.t115) v(xdac.t116) v(xdac.t117) v(xdac.t118) v(xdac.t119) v(xdac.t120) v(xdac.t121) v(xdac.t122) v(xdac.t123) v(xdac.t124) v(xdac.t125) v(xdac.t126) v(xdac.t127) v(xdac.t128) v(xdac.t129) v(xdac.t130) v(xdac.t131) v(xdac.t132) v(xdac.t133) v(xdac.t134) v(xdac.t135) v(xdac.t136) v(xdac.t137) v(xdac.t138) v(xdac.t139) v(xdac.t140) v(xdac.t141) v(xdac.t142) v(xdac.t143) v(xdac.t144) v(xdac.t145) v(xdac.t146) v(xdac.t147) v(xdac.t148) v(xdac.t149) v(xdac.t150) v(xdac.t151) v(xdac.t152) v(xdac.t153) v(xdac.t154) v(xdac.t155) v(xdac.t156) v(xdac.t157) v(xdac.t158) v(xdac.t159) v(xdac.t160) v(xdac.t161) v(xdac.t162) v(xdac.t163) v(xdac.t164) v(xdac.t165) v(xdac.t166) v(xdac.t167) v(xdac.t168) v(xdac.t169) v(xdac.t170) v(xdac.t171) v(xdac.t172) v(xdac.t173) v(xdac.t174) v(xdac.t175) v(xdac.t176) v(xdac.t177) v(xdac.t178) v(xdac.t179) v(xdac.t180) v(xdac.t181) v(xdac.t182) v(xdac.t183) v(xdac.t184) v(xdac.t185) v(xdac.t186) v(xdac.t187) v(xdac.t188) v(xdac.t189) v(xdac.t190) v(xdac.t191) v(xdac.t192) v(xdac.t193) v(xdac.t194) v(xdac.t195) v(xdac.t196) v(xdac.t197) v(xdac.t198) v(xdac.t199) v(xdac.t200) v(xdac.t201) v(xdac.t202) v(xdac.t203) v(xdac.t204) v(xdac.t205) v(xdac.t206) v(xdac.t207) v(xdac.t208) v(xdac.t209) v(xdac.t210) v(xdac.t211) v(xdac.t212) v(xdac.t213) v(xdac.t214) v(xdac.t215) v(xdac.t216) v(xdac.t217) v(xdac.t218) v(xdac.t219) v(xdac.t220) v(xdac.t221) v(xdac.t222) v(xdac.t223) v(xdac.t224) v(xdac.t225) v(xdac.t226) v(xdac.t227) v(xdac.t228) v(xdac.t229) v(xdac.t230) v(xdac.t231) v(xdac.t232) v(xdac.t233) v(xdac.t234) v(xdac.t235) v(xdac.t236) v(xdac.t237) v(xdac.t238) v(xdac.t239) v(xdac.t240) v(xdac.t241) v(xdac.t242) v(xdac.t243) v(xdac.t244) v(xdac.t245) v(xdac.t246) v(xdac.t247) v(xdac.t248) v(xdac.t249) v(xdac.t250) v(xdac.t251) v(xdac.t252) v(xdac.t253) v(xdac.t254) v(xdac.t255) v(vrefh)
.endc
.end
