// Sequencer output names

package sequencer_names;

  // Bit of the testbenches' output vector to phase name
  function automatic string phase_name(input int index);
    case (index)
      11: return "int_in";
      10: return "int_park";
      9: return "int_rst";
      8: return "int_fb";
      7: return "int_gnd";
      6: return "int_ped";
      5: return "cds_az";
      4: return "cds_trk";
      3: return "cds_clamp";
      2: return "cds_shg";
      1: return "cds_shr";
      default: return "valid";
    endcase
  endfunction

endpackage
