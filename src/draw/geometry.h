// ----------------------------------------------------------------------------
// geometry.h: rectangles, labels and kit layers
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <string>
#include <vector>

namespace apsis {

struct Layer {
  int number;
  int datatype;
  bool operator==(const Layer& o) const { return number == o.number && datatype == o.datatype; }
  bool operator<(const Layer& o) const { return number != o.number ? number < o.number : datatype < o.datatype; }
};

namespace layers {
inline constexpr Layer activ{1, 0};
inline constexpr Layer poly{5, 0};
inline constexpr Layer cont{6, 0};
inline constexpr Layer metal1{8, 0};
inline constexpr Layer metal1_pin{8, 2};
inline constexpr Layer metal1_label{8, 25};
inline constexpr Layer via1{19, 0};
inline constexpr Layer metal2{10, 0};
inline constexpr Layer psd{14, 0};
inline constexpr Layer nwell{31, 0};
inline constexpr Layer boundary{189, 4};
}  // namespace layers

struct Rect {
  Layer layer;
  long x0, y0, x1, y1;
  std::string net;
  long width() const { return x1 - x0; }
  long height() const { return y1 - y0; }
  long area() const { return width() * height(); }
};

struct Label {
  Layer layer;
  long x, y;
  std::string text;
};

inline Rect box(Layer layer, long cx, long cy, long half_x, long half_y, const std::string& net = "") {
  return Rect{layer, cx - half_x, cy - half_y, cx + half_x, cy + half_y, net};
}

// Euclidean gap between two rectangles; zero when they touch or overlap.
inline double gap(const Rect& a, const Rect& b) {
  long dx = std::max({0L, a.x0 - b.x1, b.x0 - a.x1});
  long dy = std::max({0L, a.y0 - b.y1, b.y0 - a.y1});
  if (dx == 0) return static_cast<double>(dy);
  if (dy == 0) return static_cast<double>(dx);
  return std::sqrt(static_cast<double>(dx * dx + dy * dy));
}

inline bool overlaps(const Rect& a, const Rect& b) {
  return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

}  // namespace apsis
