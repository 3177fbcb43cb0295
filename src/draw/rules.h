// ----------------------------------------------------------------------------
// rules.h: rule table reader
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace apsis {

struct Rule {
  long value = 0;
  std::string name;
  std::string section;
};

class Rules {
 public:
  static Rules read(const std::string& path);
  static Rules parse(const std::string& text, const std::string& origin);
  int operator[](const std::string& key) const;
  long area(const std::string& key) const;
  const std::map<std::string, Rule>& all() const { return table_; }

 private:
  std::string origin_;
  std::map<std::string, Rule> table_;
};

// The rule values that the generator uses, read once.
struct Tech {
  explicit Tech(const Rules& rules);
  const Rules& rules;
  int grid, row_height, site, rail_width;
  int activ_width, activ_space, activ_drain, gate_length_min, gate_space, gate_extension, gate_activ_space;
  int cont, cont_space, cont_activ, cont_poly, cont_poly_activ, cont_gate;
  int m1_width, m1_space, m1_endcap;
  long m1_area;
  int via1, via1_space, via1_m1, via1_m1_end, m2_width, m2_space, via1_m2, via1_m2_end;
  long m2_area;
  int nwell_bottom, nwell_top, nwell_overhang, psd_bottom, psd_top, psd_overhang, psd_tap_half;
  int tap_height, tap_cont_offset, track_y, track_x;
  int nwell_activ, nwell_nplus, psd_activ;
  int n_contact_y, p_contact_y, gate_contact_y, p_activ_top;
  long activ_area;
  int nwell_tie, nwell_other, psd_space, psd_ntie, psd_gate, island_bottom, island_top;

  // derived figures
  int gate_pad() const { return cont + 2 * cont_poly; }
  int n_activ_bottom() const { return n_contact_y - cont / 2 - cont_activ; }
  int p_contact_reach() const { return p_contact_y - cont / 2 - cont_activ; }
  int max_width_n() const;
  int max_width_p() const;
  int edge_margin() const { return (activ_space + 1) / 2 + grid; }
};

}  // namespace apsis
