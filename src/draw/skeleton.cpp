// ----------------------------------------------------------------------------
// skeleton.cpp: device geometry and routing terminals
// ----------------------------------------------------------------------------
#include "draw/skeleton.h"

#include <map>

namespace apsis {

namespace {

struct Span {
  long lo, hi;
};

Span channel(const Tech& tech, const Pitch& pitch, const Element& e) {
  bool n = e.row == Row::N;
  long contact_y = n ? tech.n_contact_y : tech.p_contact_y;
  if (pitch.narrow(e)) return {contact_y - e.width / 2, contact_y - e.width / 2 + e.width};
  if (n) return {tech.n_activ_bottom(), tech.n_activ_bottom() + e.width};
  // down to the contact's enclosure first, then up to the template's top
  long top = std::min<long>(tech.p_activ_top, tech.p_contact_reach() + e.width);
  return {top - e.width, top};
}

Span merge(Span a, Span b) { return {std::min(a.lo, b.lo), std::max(a.hi, b.hi)}; }

}  // namespace

Skeleton build_skeleton(const Cell& cell, const Tech& tech, const Placement& pl) {
  Skeleton sk;
  sk.cell = cell.name;
  sk.width = pl.width;
  sk.supplies = {"VSS", "VDD"};
  Pitch pitch{tech, cell};
  const auto& el = pl.elements;
  const long w = pl.width, h = tech.row_height;
  const long half_cont = tech.cont / 2;
  const long activ_pad = half_cont + tech.cont_activ;

  // template
  sk.shapes.push_back({layers::boundary, 0, 0, w, h, ""});
  sk.shapes.push_back({layers::nwell, -tech.nwell_overhang, tech.nwell_bottom, w + tech.nwell_overhang, tech.nwell_top, ""});
  sk.shapes.push_back({layers::psd, -tech.psd_overhang, tech.psd_bottom, w + tech.psd_overhang, tech.psd_top, ""});
  sk.shapes.push_back({layers::psd, -tech.psd_overhang, -tech.psd_tap_half, w + tech.psd_overhang, tech.psd_tap_half, ""});
  for (long rail_y : {0L, h}) {
    std::string net = rail_y == 0 ? "VSS" : "VDD";
    sk.shapes.push_back({layers::metal1, 0, rail_y - tech.rail_width / 2, w, rail_y + tech.rail_width / 2, net});
    sk.shapes.push_back({layers::activ, 0, rail_y - tech.tap_height / 2, w, rail_y + tech.tap_height / 2, net});
    for (long cx = tech.tap_cont_offset; cx + half_cont <= w; cx += tech.site)
      sk.shapes.push_back(box(layers::cont, cx, rail_y, half_cont, half_cont, net));
  }

  // diffusion strips, row by row
  for (Row row : {Row::N, Row::P}) {
    std::vector<int> order;
    for (std::size_t e = 0; e < el.size(); ++e)
      if (el[e].row == row) order.push_back(static_cast<int>(e));
    std::sort(order.begin(), order.end(), [&](int a, int b) { return pl.slot[a] < pl.slot[b]; });
    long contact_y = row == Row::N ? tech.n_contact_y : tech.p_contact_y;
    Span contact_span{contact_y - activ_pad, contact_y + activ_pad};

    auto add_contact = [&](const std::string& net, long cx) {
      sk.shapes.push_back(box(layers::cont, cx, contact_y, half_cont, half_cont, net));
      sk.terminals.push_back({net, TerminalKind::Diffusion, row, cx, contact_y});
    };

    for (std::size_t i = 0; i < order.size(); ++i) {
      int e = order[i];
      const Element& d = el[e];
      long gate_lo = pl.x[e] - pitch.half(d), gate_hi = pl.x[e] + pitch.half(d);
      Span chan = channel(tech, pitch, d);
      sk.shapes.push_back({layers::activ, gate_lo, chan.lo, gate_hi, chan.hi, ""});

      // left end of a strip
      bool joined_left = i > 0 && pl.slot[order[i - 1]] == pl.slot[e] - 1;
      if (!joined_left) {
        long end = gate_lo - pitch.end_extension(d);
        Span outer = merge(chan, contact_span);
        sk.shapes.push_back({layers::activ, end, outer.lo, gate_lo - tech.gate_activ_space, outer.hi, pl.left(e)});
        sk.shapes.push_back({layers::activ, gate_lo - tech.gate_activ_space, chan.lo, gate_lo, chan.hi, pl.left(e)});
        add_contact(pl.left(e), pl.x[e] - pitch.end_contact(d));
      }

      // node to the right
      bool joined_right = i + 1 < order.size() && pl.slot[order[i + 1]] == pl.slot[e] + 1;
      if (joined_right) {
        int b = order[i + 1];
        const Element& r = el[b];
        long next_lo = pl.x[b] - pitch.half(r);
        Span next = channel(tech, pitch, r);
        const std::string& net = pl.right(e);
        bool contacted = pitch.needs_contact(net, el);
        Span middle = merge(chan, next);
        if (contacted) middle = merge(middle, contact_span);
        long inner_lo = gate_hi + tech.gate_activ_space, inner_hi = next_lo - tech.gate_activ_space;
        if (inner_hi > inner_lo) {
          sk.shapes.push_back({layers::activ, gate_hi, chan.lo, inner_lo, chan.hi, net});
          sk.shapes.push_back({layers::activ, inner_lo, middle.lo, inner_hi, middle.hi, net});
          sk.shapes.push_back({layers::activ, inner_hi, next.lo, next_lo, next.hi, net});
        } else {
          sk.shapes.push_back({layers::activ, gate_hi, chan.lo, next_lo, chan.hi, net});
        }
        if (contacted) {
          // centred, unless a narrow side needs its longer contact gap
          long least = gate_hi + pitch.contact_gap(d) + half_cont;
          long most = next_lo - pitch.contact_gap(r) - half_cont;
          long cx = (gate_hi + next_lo) / 2;
          cx -= cx % tech.grid;
          cx = std::max(least, std::min(most, cx));
          add_contact(net, cx);
        }
      } else {
        long end = gate_hi + pitch.end_extension(d);
        Span outer = merge(chan, contact_span);
        sk.shapes.push_back({layers::activ, gate_hi, chan.lo, gate_hi + tech.gate_activ_space, chan.hi, pl.right(e)});
        sk.shapes.push_back({layers::activ, gate_hi + tech.gate_activ_space, outer.lo, end, outer.hi, pl.right(e)});
        add_contact(pl.right(e), pl.x[e] + pitch.end_contact(d));
      }
    }
  }

  // gate columns
  struct Column {
    long x;
    std::string net;
    long lo = 0, hi = 0;  // poly extent
    long pad_half = 0;
  };
  std::map<long, Column> columns;
  for (std::size_t e = 0; e < el.size(); ++e) {
    const Element& d = el[e];
    Span chan = channel(tech, pitch, d);
    long pad_half = pitch.pad_width(d) / 2;
    long gy = tech.gate_contact_y;
    auto& column = columns[pl.x[e]];
    if (column.net.empty()) column = {pl.x[e], d.gate, gy - pad_half, gy + pad_half, pad_half};
    column.pad_half = std::max(column.pad_half, pad_half);
    if (d.row == Row::N) {
      column.lo = std::min(column.lo, chan.lo - tech.gate_extension);
      sk.shapes.push_back({layers::poly, pl.x[e] - pitch.half(d), chan.lo - tech.gate_extension,
                           pl.x[e] + pitch.half(d), gy, d.gate});
    } else {
      column.hi = std::max(column.hi, chan.hi + tech.gate_extension);
      sk.shapes.push_back({layers::poly, pl.x[e] - pitch.half(d), gy, pl.x[e] + pitch.half(d),
                           chan.hi + tech.gate_extension, d.gate});
    }
  }

  // pads and bars; one gate contact a barred group, on its middle column
  std::vector<std::vector<const Column*>> groups;
  const Column* previous = nullptr;
  bool barred = false;
  for (const auto& [x, column] : columns) {
    bool bar = previous && previous->net == column.net &&
               (x - column.pad_half) - (previous->x + previous->pad_half) < pitch.poly_gap();
    if (bar) {
      groups.back().push_back(&column);
      barred = true;
    } else {
      groups.push_back({&column});
    }
    previous = &column;
  }

  // An NMOS-only cell leaves its P row empty, so each gate's poly may run up
  // into it and be contacted on the track that its pin takes.
  bool nmos_only = std::none_of(el.begin(), el.end(), [](const Element& e) { return e.row == Row::P; });
  sk.lifted = nmos_only && !barred;
  if (sk.lifted) {
    for (const auto& [x, column] : columns) {
      Terminal t{column.net, TerminalKind::Gate, Row::N, x, tech.gate_contact_y};
      t.lift = true;
      for (const auto& e : el)
        if (pl.x[&e - &el[0]] == x) t.poly_half = std::max<long>(t.poly_half, pitch.half(e));
      sk.terminals.push_back(t);
    }
    return sk;
  }

  for (const auto& group : groups) {
    long gy = tech.gate_contact_y;
    for (std::size_t i = 0; i < group.size(); ++i) {
      const Column& column = *group[i];
      sk.shapes.push_back(box(layers::poly, column.x, gy, column.pad_half, tech.gate_pad() / 2, column.net));
      if (i > 0)
        sk.shapes.push_back({layers::poly, group[i - 1]->x, gy - tech.gate_pad() / 2, column.x,
                             gy + tech.gate_pad() / 2, column.net});
    }
    const Column& middle = *group[(group.size() - 1) / 2];
    sk.shapes.push_back(box(layers::cont, middle.x, gy, half_cont, half_cont, middle.net));
    sk.terminals.push_back({middle.net, TerminalKind::Gate, Row::N, middle.x, gy});
  }
  return sk;
}

}  // namespace apsis
